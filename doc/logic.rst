Logic
=====

``navduo_logic`` (``rtl/navduo_logic.sv``) brings the slice up and carries
its data. It runs on two related clocks from the slice: ``clk_2g`` (phase 0
of the 2 GHz clocks) and ``clk_word`` at 500 MHz, which rises with every
fourth rising edge of ``clk_2g``. The 2 GHz domain holds only the 32:8 stage,
the capture of ``bc_dec`` and a four-bit decision shift register. Everything
else runs on the word clock: the register block (``doc/registers.rst``), the
PRBS31 generator, the PRBS7 checker, the PRBS15 descrambler, the echo
correlator and the sequencer.

============================  ================================================
File                          Contents
============================  ================================================
``navduo_pkg.sv``             state and cause encodings, reset values, word
                              counts, helper functions
``navduo_logic.sv``           top level, word-rate data path
``navduo_fast.sv``            32:8 stage and decision capture (``clk_2g``)
``navduo_reset_sync.sv``      reset synchroniser, one per domain
``navduo_prbs31.sv``          forward PRBS31, 32 bits a word
``navduo_checker.sv``         back-channel PRBS7 checker
``navduo_descrambler.sv``     PRBS15 descrambler of the back-channel payload
``navduo_echo.sv``            correlation of decisions with forward bits
``navduo_sequencer.sv``       bring-up sequencer and calibrations
``navduo_regs.sv``            register block
============================  ================================================

Ports
-----

================  ===  =====  ===================================================
Port              Dir  Width  Meaning
================  ===  =====  ===================================================
``clk_2g``        in   1      2 GHz clock from the slice (``ck2g_dig``, phase 0)
``clk_word``      in   1      500 MHz word clock
``rst_n``         in   1      asynchronous reset, active low
``reg_we``        in   1      register write strobe
``reg_addr``      in   8      register byte address
``reg_wdata``     in   32     write data
``reg_rdata``     out  32     read data, one word clock after the address
``tx_word``       in   32     forward payload, bit 0 sent first
``rx_word``       out  4      descrambled back-channel bits, bit 0 first
``rx_valid``      out  1      ``rx_word`` holds descrambled payload
``d2g``           out  8      forward bits of one 2 GHz cycle, ``d2g[k]`` at UI k
``bc_dec``        in   1      slicer decision
``en_fc``         out  4      forward tail groups
``en_ck``         out  1      forwarded clock
``en_bc``         out  1      back channel
``post_taps``     out  3      post-cursor segments
``hyb_code``      out  5      hybrid trim, mid scale 16
``ofs_code``      out  6      slicer trim, bit 5 the sign (1 = negative)
``phase_sel``     out  3      slicer clock phase
``state``         out  4      sequencer state
================  ===  =====  ===================================================

Every output comes straight from a flip-flop. ``rst_n`` clears every
flip-flop at once and is released through two flip-flops in each domain, so
the 2 GHz side leaves reset a few cycles before the word side. The one
exception is ``d2g``, which is cleared at the first edge of ``clk_2g`` while
reset is held. Its flip-flops have no asynchronous reset, because the kit's
only such cell is a slow single-strength flip-flop and ``d2g`` must reach
the serializer's rank within half a 2 GHz cycle (see "Layout" below).

Clocking and data timing
------------------------

The 2 GHz cycle that starts at a rising edge of ``clk_word`` is numbered
4k, where k counts word clocks. Forward UI 8c + j is the bit that ``d2g[j]``
holds during cycle c, which the serializer's rank takes on ck2g[4], half a
cycle after the rising edge that starts it.

The word on ``tx_word`` (or the PRBS31 word) is sampled at word edge k and
appears on ``d2g`` in cycles 4k + 1 to 4k + 4, byte m of the word in cycle
4k + 1 + m. Each byte is launched on the falling edge of ``clk_2g`` half a
cycle before its cycle starts, so it is settled well before the rank takes
it. The 2 GHz side finds the word boundary from a flag that toggles at every
word edge, takes bytes 1 to 3 of the next word on the 2 GHz edge that
coincides with the word edge and picks each byte a rising edge before it is
launched, byte 0 of a word straight from the word side.

The slicer decision of cycle c at phase p is taken at UI 8c + p. Phases 0 to
3 are captured on the rising edge of ``clk_2g`` that ends cycle c, and
phases 4 to 7 on the falling edge in cycle c + 1. Every decision enters the
shift register at the rising edge that starts cycle c + 2. At word edge k
the word side takes the decisions of cycles 4k − 6 to 4k − 3, the oldest in
bit 0, and works on them during word k. ``rx_word`` and ``rx_valid`` show
them from word edge k + 1.

The PRBS31 generator (x^31 + x^28 + 1, bit n is bit n − 28 xor bit n − 31,
as ``navduo.prbs.prbs(31)``) starts from all ones when reset is released and
advances one word per word clock in every state. Its word is sent unless
``CONTROL.payload`` is set and the state is RUN or IDLE.

Clock crossings
~~~~~~~~~~~~~~~

Both clocks rise together. The 2 GHz flip-flops read ``phase_sel`` and the
word toggle from word-clock flip-flops, and the word side reads the
decision shift register, each a single-cycle path timed against the 2 GHz
clock (500 ps). The next word (``tx_next``, the value that ``tx_bits`` takes
at the word edge) is loaded into the 2 GHz side only on the edge that
coincides with the word edge, a whole word after the word clock launched
it, so that path is a multicycle of four 2 GHz cycles, with its hold check
on the launching edge. The paths from the falling-edge capture flip-flop to
the shift register and from ``byte_next`` to ``d2g`` are half cycles
(250 ps).

``bc_dec`` is launched by the slicer clock, ck2g[p] after ckbuf2g and
phmux, which at ss reaches the slicer about 45 ps later than p UI after the
rising edge of ``clk_2g`` at the logic. The slicer needs up to about 190 ps
at ss to resolve a 1 mV input. Each phase is therefore captured by the
first edge of ``clk_2g`` that comes at least 5 UI (312 ps) after its slicer
clock, which leaves about 270 ps at ss and about 80 ps between a slow
decision and the capture edge at phases 3 and 7. A rising-edge
capture reaches the shift register one cycle later and a falling-edge
capture half a cycle later, and both arrive at the start of cycle c + 2.
The latency is therefore the same at every phase, so ``ECHO_LAG``, the
correlator's window (which moves with ``phase_sel`` alone), the checker's
flush and training hold at every phase. The mux between the two capture
flip-flops is selected by ``phase_sel[2]``.

Sequencer
---------

The sequencer leaves RESET on ``CONTROL.start``. Every start after that, and
every ``CONTROL.restart``, passes through LINK_RESET, whose 32 words with
``en_ck`` low make the far end fall silent and restart its count. The
enables change at the same word edge as the state.

===============  =======  ======  ======  =========================================
State            en_fc    en_ck   en_bc   Ends
===============  =======  ======  ======  =========================================
RESET            0000     0       0       ``start``
BIAS             0000     1       1       after 64 words
LINK_RESET       0000     0, 1    1       after 32 words with en_ck low and 16
                                          with it high
OFFSET           0000     1       1       8 steps of dithering, or FAIL on
                                          offset_range or time-out
FORWARD_ON       staged   1       1       after 4 words
HYBRID           1111     1       1       8 steps of dithering, or FAIL on
                                          hybrid_range or time-out
WAIT_BACK        1111     1       1       PRBS7 lock, or FAIL on
                                          no_back_channel at time-out
TRAIN            1111     1       1       all eight phases, or FAIL on
                                          no_phase or time-out
RUN              1111     1       1       ``CONTROL.idle`` set
IDLE             0000     1       1       ``CONTROL.idle`` clear
FAIL             0000     1       1       ``start`` or ``restart``
===============  =======  ======  ======  =========================================

``en_fc`` is staged one group per word, ``0001`` to ``1111``, in FORWARD_ON
and again when RUN is entered from IDLE, and it drops to ``0000`` at once.
Codes are never changed by IDLE or FAIL.

OFFSET
~~~~~~

OFFSET starts from offset 0 and steps every 19 words. The first 2 words of a
step are discarded, because decisions reach the sequencer two words after
they are taken, and the next 16 words give 64 decisions. The step is taken
in the last word from the registered sum, so the decisions of that word
are not used. More than 32 ones step the offset down by one, otherwise it
steps up. The offset runs from
−31 to +31 and drives ``ofs_code`` in sign and magnitude. A step beyond
either end ends in FAIL with ``offset_range``.

HYBRID
~~~~~~

HYBRID starts from ``hyb_code`` 16 and steps every 67 words. As in
OFFSET, the first 2 words are discarded, the next 64 (256 decisions) are
summed, and the step is taken in the last word. Each decision d taken at UI s, as +1 or
−1, is multiplied by the sum of the forward bits of UI s − L − 7 to s − L,
each as +1 or −1, where L is ``ECHO_LAG``. A positive sum over the 256
decisions steps ``hyb_code`` up, a negative one down, and zero leaves it. A
step below 0 or above 31 ends in FAIL with ``hybrid_range``. The correlator
keeps the last four forward words, which covers L from 0 to 63 at every
phase. It registers the bit counts of each decision's window with the
history, so a new ``phase_sel`` or ``ECHO_LAG`` reaches the correlation
one word late.

Both calibrations count the reversals of their step direction from the
start of the state. From the fourth reversal on the code is taken to be
dithering. Eight steps later, counting the step of the fourth reversal, the
calibration ends and the code is set to the mean of the eight codes that
those steps reached, rounded half up. A sign-sign loop dithers around its
best code by one step or more, so the mean lands nearer to it than the
last code would.

WAIT_BACK and TRAIN
~~~~~~~~~~~~~~~~~~~

Any change of ``phase_sel`` restarts the PRBS7 checker for the next 2 words,
so that no decision taken at the old phase reaches it.

WAIT_BACK starts at the current phase and moves to the next one every 32
words until the checker holds lock. The time-out is counted from the start
of the state. The far end talks 8192 words after it first sees its forward
tails on with pad_ck running, which in a normal bring-up leaves WAIT_BACK
well inside its time-out. When HYBRID is skipped by an override, WAIT_BACK
starts 4 words after FORWARD_ON, and ``TIMEOUT_LINK.wait_back_words`` must be
raised to leave time for the lock.

TRAIN measures phases 0 to 7 in turn, 36 words each. The first 4 words are
discarded (2 of them flush the checker, which then seeds from the next 7
decisions). Over the next 32 words (128 decisions) every decision that the
checker did not confirm counts as an error, including those spent seeding
after a loss of lock. A phase passes with no error. The trained phase is the
centre of the longest circular run of passing phases, the lower of the two
middle phases for an even run, and the run starting at the lowest phase
when two runs are equally long (phase 3 when all eight pass). TRAIN lasts
289 words.

Overrides
~~~~~~~~~

An override enable in ``OVERRIDE`` holds its code at the written value every
word. OFFSET and HYBRID are skipped, or left at the next word, while their
override is set. With the phase overridden, WAIT_BACK stays on that phase
and TRAIN is skipped or left for RUN.

PRBS7 checker
-------------

The checker follows the far end's PRBS7 (x^7 + x^6 + 1, bit n is bit n − 6
xor bit n − 7). It seeds itself from 7 received decisions and rejects an
all-zero seed by taking further decisions until the last 7 are not all
zero. It then predicts every decision. It holds lock after 32 correct
predictions in a row and loses it at the first error. It reseeds after 4
errors in a block of 32 predictions and whenever 8 equal decisions arrive
in a row, seeding or not, because PRBS7 has no longer run than 7. Errors
seen while locked are counted in ``ERRORS`` one word after the decisions
that carried them, so the end of the far end's PRBS7 adds one.

Descrambler
-----------

The far end sends its payload xor an additive PRBS15 (x^15 + x^14 + 1) that
starts from all ones at the first bit after its PRBS7, and the first 64
payload bits are zeros. In RUN and IDLE the descrambler waits until the
PRBS7 checker has held lock and then lost it. It then loads the next 15
decisions as its state, skipping an all-zero state, and checks its
prediction of the following 32 decisions. A wrong prediction makes it load
a new state. After 32 correct ones it removes the sequence from every
decision, and ``rx_valid`` is set for every word that it descrambles from
its first bit. The search ends within 57 bits of the end of the PRBS7, so
the first valid words still carry zeros of the preamble. While it has not
yet locked, a new PRBS7 lock sends it back to waiting. Leaving RUN and IDLE
clears it. ``rx_word`` carries no payload while ``rx_valid`` is low.

Testbench
---------

The testbench (``python3 -m navduo.logicbench``, sources in
``bench/logic/``) runs ``navduo_logic`` in Icarus under cocotb against the
link model of one corner and a model of the far end. The far end falls
silent on a link reset, talks 8192 words after it sees the forward tails
on, sends 4096 words of PRBS7 and then its payload under the PRBS15
scrambler. Once a word the test reads the ports, feeds the forward bits
and codes to the link model and plays the next four decisions on
``bc_dec``. The slicer clock of phase p comes p UI plus 45 ps after the
rising edge of ``clk_2g``, and each decision is valid a seeded 150 to
190 ps after it, so a capture edge less than 235 ps after p UI sees some
decisions late.

The link model takes the phase that ``phmux`` selects for each word (the
sequencer's next ``phase_sel``), so a new phase reaches its decisions in the
same word as it reaches the slicer. The hybrid and offset codes are taken
from the ports and reach the model one word late, a word of extra loop
delay in the calibrations. Its decisions follow their forward bits by one
word, which ``ECHO_LAG`` absorbs (the model's echo lag plus 32 UI). With
the phase taken from the ports instead, a bit slip of the tt model between
phases 4 and 5 fell after the checker's flush and always failed phase 5,
so the trained phase depended on the bench's own lag.

Some cases replace the link model with an ideal slicer, which returns the
far end's bits at every phase, or noise at chosen phases from the word
edge at which ``phase_sel`` reaches them.

============================  ======  =============================================
Case                          Corner  Passes when
============================  ======  =============================================
``bringup_tt``, ``_ss``,      each    RUN is reached and held for 256 words
``_ff``                               without a PRBS7 error, ``phase_sel`` is the
                                      centre of the longest run in
                                      ``STATUS.pass_mask``, and every field of
                                      ``CODES`` equals its port
``hybrid_range``              tt      an echo that no code removes ends in FAIL
                                      with hybrid_range at hyb_code 31
``offset_range``              tt      100 mV of offset ends in FAIL with
                                      offset_range at −31
``r1_silent_then_talking``    tt      with 30 mV of offset, OFFSET ends before the
                                      far end talks, RUN is reached and the
                                      threshold is within 5 mV of mid-eye
``r2_residual_echo``          tt      with 5 mVpp of echo left, WAIT_BACK lasts
                                      until the far end talks, then RUN
``r3_restart_after_fail``     tt      after FAIL, a start silences a talking far
                                      end, keeps it silent through HYBRID and
                                      reaches RUN
``s1_equal_payload``          tt      4096 zeros and 4096 ones of payload arrive
                                      without error, with ``rx_valid`` held
``s2_forward_payload``        tt      ``tx_word`` reaches ``d2g`` without error in
                                      RUN while the back channel runs on
``s3_idle``                   ss      with 10 mV of offset, so that hyb_code and
                                      ofs_code train away from 16 and 0, IDLE and
                                      the way back keep every code, the clock and
                                      the back channel, and the tails come back
                                      one group a word within 8 words
``s4_stuck_at_0``, ``_1``     tt      decisions stuck from WAIT_BACK end in FAIL
                                      with no_back_channel 8192 words later
``v3_capture_slots``          tt      ideal slicer, each phase held in turn in
                                      RUN: the word side's decisions are exactly
                                      10 bits behind the bench's at every phase,
                                      with lock and no error
``v6_trained_phase``          tt      ideal slicer with noise at phases 0, 2 and
                                      7, codes held at 13 and −3: the pass mask is
                                      01111010, the trained phase is 4 and
                                      ``CODES`` equals the ports
``v8_offset_timeout``         tt      an OFFSET time-out of 64 words ends in FAIL
                                      with offset_timeout after exactly 64 words
``v8_hybrid_timeout``         tt      the same for HYBRID at 128 words
``v8_train_timeout``          tt      the same for TRAIN at 100 words
============================  ======  =============================================

The reset test (``python3 -m navduo.resettest``, ``tests/logic/reset_tb.sv``)
counts the output bits that are unknown after reset.

Each broken copy below is one edit to the RTL, and the whole testbench was
run on it. Every one of them fails at least one case.

==============================================  ================================
Broken copy                                     Cases that fail
==============================================  ================================
phases 2 to 5 captured on the rising edge and   ``v3_capture_slots``
6, 7, 0 and 1 on the falling edge
rising and falling captures swapped             14 cases, ``v3_capture_slots``
                                                among them
TRAIN takes the lowest passing phase            ``bringup_tt``, ``bringup_ss``,
                                                ``v6_trained_phase``
``CODES`` reads ``phase_val`` for               ``bringup_tt``, ``bringup_ss``,
``phase_sel``                                   ``v6_trained_phase``
IDLE sets hyb_code to 16                        ``s3_idle``
IDLE clears ofs_code                            ``s3_idle``
no OFFSET time-out                              ``v8_offset_timeout``
no HYBRID time-out                              ``v8_hybrid_timeout``
no TRAIN time-out                               ``v8_train_timeout``
hybrid correlation of the wrong sign            13 cases
(``tests/faults/logic_hybrid_sign.patch``)
==============================================  ================================

Layout
------

``flow/flow.py`` takes the logic through the kit's stock
OpenROAD-flow-scripts flow on the asap7 platform (``flow/config.mk``),
from synthesis with slang on the slow library to the final report after
detailed routing. Synthesis uses the WC library (SS, 0.63 V, 100 °C), and
the flow times and repairs the logic at two corners, ``slow`` on the WC and
``fast`` on the BC (FF, 0.77 V, 25 °C) NLDM libraries of the RVT cells. The
SDC (``flow/navduo.sdc``) is in ps and fF. Its constraints are:

================================  =============================================
Constraint                        Value
================================  =============================================
``clk_2g``, ``clk_word``          500 ps and 2000 ps, rising together, 10 ps
                                  of uncertainty
on-chip variation                 ``set_timing_derate`` 0.95 early and 1.05
                                  late, on cells and nets
word-clock ports                  400 ps of input and output delay against
                                  ``clk_word``
``bc_dec``                        100 ps of input delay against ``clk_2g``
``d2g``                           50 ps of setup and 20 ps of hold at the
                                  falling edge of ``clk_2g``, where the
                                  serializer's rank takes it
``tx_next`` into the 2 GHz side   multicycle of 4 (setup) and 3 (hold) from
                                  ``clk_word`` to ``word_rest`` and
                                  ``byte_next``, which load only on the edge
                                  that coincides with the word edge
================================  =============================================

At the end of the flow, ``flow/report.tcl`` takes the worst setup and hold
slack at each corner from the extracted parasitics with propagated clocks.
It then removes the derate and times the slow corner's worst word-clock
paths again, and the ratio of the arrivals gives the derate that the flow
applied. ``flow/flow.py`` prints these with the detailed router's
violation count, and fails on a missing report or an unreadable line. The
flow's ``make lvs`` fails as installed, so the layout has no LVS.

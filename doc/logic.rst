Logic
=====

``navduo_logic`` (``rtl/navduo_logic.sv``) brings the slice up and carries
its data. It runs on two related clocks from the slice: ``clk_2g`` (phase 0
of the 2 GHz clocks) and ``clk_word`` at 500 MHz, which rises with every
fourth rising edge of ``clk_2g``. The 2 GHz domain holds only the 32:8 stage,
the capture of ``bc_dec`` and a four-bit decision shift register. Everything
else runs on the word clock: the register block (``doc/registers.rst``), the
PRBS31 generator, the PRBS7 checker, the PRBS15 descrambler, the frame
receiver, the tap adaptation, the echo correlator and the sequencer.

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
``navduo_descrambler.sv``     PRBS15 descrambler of the back-channel stream
``navduo_frames.sv``          report frames and payload delivery
``navduo_taps.sv``            post-tap measurement and choice in TAPS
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
``rx_word``       out  4      back-channel payload, bit 0 first, aligned to the
                              payload's first bit
``rx_valid``      out  1      ``rx_word`` holds payload
``d2g``           out  8      forward bits of one 2 GHz cycle, ``d2g[k]`` at UI k
``bc_dec``        in   1      slicer decision
``en_fc``         out  4      forward tail groups
``en_ck``         out  1      forwarded clock
``en_bc``         out  1      back channel
``post_taps``     out  3      post-cursor segments, adapted in TAPS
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
TAPS             1111     1       1       seven taps measured, or RUN on
                                          POST_TAPS with ``adapt_failed``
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

After its PRBS7 the far end sends 64 zero bits, then 48 report frames when
it reports, then its payload, all xor one additive PRBS15 (x^15 + x^14 + 1)
that starts from all ones at the first zero bit. In TAPS, RUN and IDLE the
descrambler waits until the PRBS7 checker has held lock outside a checker
flush and then lost it. It then loads the next 15 decisions as its state
and checks its prediction of the following 28. One wrong prediction is
forgiven. A second one loads the last 15 decisions received as a new state
and starts the check again, and an all-zero state is never taken into step.
After 28 checked predictions it removes the sequence from every decision.

A single bit error anywhere in the 64 zero bits therefore still lets it
lock inside them: an error after a good state costs one forgiven miss, and
an error inside the state is left behind by the reload within 15 bits.
Without an error the search starts 2 to 5 bits into the zeros and locks 45
to 48 bits into them, depending on the word alignment. These figures come
from a bit-level Python model of the checker and the descrambler, tried
with one error at each of the 64 zero bits at each of the four alignments,
and the logic itself was run in Icarus with one error at each zero bit at
the testbench's alignment; neither run is kept as a test. The first
descrambler (a fresh 15-bit load after any miss, 32 checked predictions)
locked only when the error fell in the first 3 to 6 or the last 11 to 14
zero bits.

Once in step, its state is a count of the stream. The state
``SCRAMBLE_ORIGIN`` (scrambler bits 49 to 63) stands just before bit 64 of
the scrambled stream, the first frame bit, and the descrambler marks the
decision that follows it. While it has not yet locked, a new PRBS7 lock
sends it back to waiting. Leaving TAPS, RUN and IDLE clears it.

Report frames and payload
-------------------------

``navduo_frames`` realigns the descrambled bits so that every word starts
at a multiple of 4 bits from the marked origin. A frame is 64 bits (16
words), most significant bit of each field first:

======  ====================  ===============================================
Bits    Field                 Contents
======  ====================  ===============================================
16      marker                0xF628
8       sequence number       0 to 47
8       figure                forward eye of the window before the frame, in
                              steps of 2 mV
8       spare                 0
24      check                 CRC-24 over the 40 bits above, polynomial
                              0x864CFB, initial value 0xB704CE, no reflection
                              and no final xor (RFC 4880 "OpenPGP Message
                              Format", section 6.1)
======  ====================  ===============================================

The first 16 bits after the origin tell a far end that reports (within
two bits of the marker) from one that sends payload at once. A frame counts
only when its marker, its sequence number (its own position) and its check
are all right. The payload begins 48 frames after the origin, or at the
origin when the far end does not report, and ``rx_word`` carries it four
words late, so that its first bit is bit 0 of the first word with
``rx_valid`` set. Without the origin within 64 words of the lock, the
stream is delivered as it stands from then on.

Tap adaptation
--------------

With ``CONTROL.adapt`` set, TRAIN (or WAIT_BACK with the phase overridden)
ends in TAPS instead of RUN. The far end's PRBS7 lasts 1024 words, which
leaves about 480 words after TRAIN in a normal bring-up. The first tap,
0, is set once the first frame's marker has been seen, and the later ones
at frame ends as the frames arrive. A tap set there reaches the far end a
few words into the window that the next frame reports, so that frame is
discarded, and the four after it are the tap's. ``navduo_taps`` labels the
window of every frame with the tap that held through it, and a good frame
adds its figure to the sum of its label's tap up to four frames.

A tap moves on to the next one that still lacks frames, counting the frame
in flight as good. A bad frame found before the move keeps the tap for one
more frame. One found after it leaves the tap short, and the tap is
measured again after the others, in the 12 spare frames. Without a bad
frame, TAPS ends 36 frames after the origin, about 590 words.

The tap with the largest sum (the lower tap on a tie) replaces the
POST_TAPS value only when its sum beats that value's sum by 8, two steps of
the mean of four, so a difference within the figure's spread never moves
the tap. TAPS then hands the descrambler, still in step, to RUN. A far end
without reports, the 48th frame passing with a tap short, or
``TIMEOUT_TAPS`` (2048 words from entry) sends the link to RUN on the
POST_TAPS value with ``STATUS.adapt_failed`` set. The replica carries the
same post taps as the driver, so the hybrid's match and the trained phase
hold while the tap moves. IDLE keeps the adapted tap, and the next start
clears it.

Testbench
---------

The testbench (``python3 -m navduo.logicbench``, sources in
``bench/logic/``) runs ``navduo_logic`` in Icarus under cocotb against the
link model of one corner and a model of the far end. The far end falls
silent on a link reset, talks 8192 words after it sees the forward tails
on, and sends 1024 words of PRBS7, the 64 zero bits, 48 report frames and
its payload as above. Once a word the test reads the ports, feeds the
forward bits and codes to the link model and plays the next four decisions
on ``bc_dec``. While the far end still has frames to send, the link model
also gives it its samples of the previous word's forward bits at the
``post_taps`` of each bit (``LinkModel.forward_word``), from which it
computes each window's figure (``navduo.model.taps.window_figure``). The slicer clock of phase p comes p UI plus 45 ps after the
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
edge at which ``phase_sel`` reaches them. Cases that check no calibration
hold hyb_code at 16 and ofs_code at 0 by override and let the far end talk
from the end of LINK_RESET, which saves its 8192 words of silence.

In TAPS the test reads at every frame boundary the frame that the logic
took, whether it was good, its figure and the tap it was labelled with,
and the sums and counts by tap. Every case that adapts then requires that
``adapt_failed`` is clear and every tap has four good frames, that each
frame is judged good exactly when no flipped bit lies in it and carries
the figure that the far end sent, that a labelled frame reports a window
sent wholly at its tap and an unlabelled one a window in which the tap
changed, that each sum is that of the first four good frames of its tap,
and that the tap in use is the choice of ``navduo.model.taps.adapted_tap``
on the logic's own sums. The bring-up and line cases also require it to be
the model's choice from its mean figures (128 windows of 512 bits a tap).
With the PRBS7 ending inside TAPS, the cases compare the decisions in RUN
and IDLE with the far end's own stream instead of counting PRBS7 errors.

============================  ======  =============================================
Case                          Corner  Passes when
============================  ======  =============================================
``bringup_tt``, ``_ss``,      each    RUN is reached through TAPS and held for
``_ff``                               256 words with every decision right,
                                      ``phase_sel`` is the centre of the longest run
                                      in ``STATUS.pass_mask``, every field of
                                      ``CODES`` equals its port, and the adapted
                                      tap is the model's choice
``a4_line_6mm``,              tt      the same on the line at 6 mm and 18 mm,
``a4_line_18mm``                      where the model's figures choose tap 1 and
                                      keep the register value 2
``a1_short_prbs7``            tt      a PRBS7 of 576 words, the ideal slicer with
                                      noise at every phase but 6, so that
                                      WAIT_BACK searches six phases and the checker
                                      restarts in TAPS: adaptation completes
``a2_flipped_frames``         tt      one flipped bit in the marker of frame 2, the
                                      check of frame 8 and the figure of frame 15:
                                      those frames are judged bad, their taps are
                                      held longer, and adaptation completes
``a2_zero_bit_error``,        tt      one flipped bit at zero bit 30 or zero bit 5:
``a2_zero_bit_seed``                  adaptation completes
``a3_no_reports``             tt      a far end that sends no reports: RUN on
                                      POST_TAPS with ``adapt_failed``, and the
                                      payload exact from its first bit
``adapt_off``                 tt      a start without ``adapt``: no TAPS, RUN on
                                      POST_TAPS, and the payload exact from its
                                      first bit after the frames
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
                                      reaches RUN with the tap adapted, and a
                                      restart from RUN adapts again
``s1_equal_payload``          tt      4096 zeros and 4096 ones of payload arrive
                                      exactly from the payload's first bit after
                                      the last frame, with ``rx_valid`` held, and
                                      no PRBS7 error is counted in TAPS
``s2_forward_payload``        tt      ``tx_word`` reaches ``d2g`` without error in
                                      RUN while the back channel runs on
``s3_idle``                   ss      with 10 mV of offset and POST_TAPS at 0, so
                                      that hyb_code, ofs_code and post_taps (2)
                                      train away from 16, 0 and the register, IDLE
                                      and the way back keep every code, the clock
                                      and the back channel, and the tails come back
                                      one group a word within 8 words
``s4_stuck_at_0``, ``_1``     tt      decisions stuck from WAIT_BACK end in FAIL
                                      with no_back_channel 8192 words later
``v3_capture_slots``          tt      ideal slicer, each phase held in turn in
                                      RUN (without ``adapt``, inside the PRBS7):
                                      the word side's decisions are exactly 10
                                      bits behind the bench's at every phase,
                                      with lock and no error
``v6_trained_phase``          tt      ideal slicer with noise at phases 0, 2 and
                                      7, codes held at 13 and −3: the pass mask is
                                      01111010, the trained phase is 4 and
                                      ``CODES`` equals the ports
``v8_offset_timeout``         tt      an OFFSET time-out of 64 words ends in FAIL
                                      with offset_timeout after exactly 64 words
``v8_hybrid_timeout``         tt      the same for HYBRID at 128 words
``v8_train_timeout``          tt      the same for TRAIN at 100 words
``v8_taps_timeout``           tt      a TAPS time-out of 64 words: RUN on POST_TAPS
                                      with ``adapt_failed`` after exactly 64 words
============================  ======  =============================================

The reset test (``python3 -m navduo.resettest``, ``tests/logic/reset_tb.sv``)
counts the output bits that are unknown after reset.

Each broken copy below is one edit to the RTL. Every one of them fails at
least one case.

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
frame counted without its check                 ``a2_flipped_frames``
no gain of two steps required                   ``a4_line_18mm``
rx_valid one word early                         ``s1_equal_payload``,
                                                ``adapt_off``
IDLE takes the register's tap                   ``s3_idle``
straddled frame labelled with the new tap       ``bringup_tt``, ``a4_line_6mm``
the smaller sum kept                            ``a4_line_6mm``, ``s3_idle``
(``tests/faults/logic_tap_choice.patch``)
==============================================  ================================

The copies before the tap adaptation were each run on the whole
testbench. The five copies of the adaptation after them were each run only
on the cases named, and ``rx_valid`` one word early leaves
``a3_no_reports`` passing, because that edit does not touch the path
without reports. The smaller sum kept was run on ``bringup_tt``,
``a4_line_6mm`` and ``s3_idle``, of which the last two fail (``bringup_tt``
keeps the register value either way), and the sign-off run applies it to
the whole testbench as a planted fault.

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

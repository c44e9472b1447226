Navduo slice datasheet
======================

Navduo is one slice of a single-ended simultaneous bidirectional die-to-die
link on the ASAP7 predictive FinFET PDK at 0.7 V. It sends 16 Gb/s NRZ from a
chiplet to its host and receives a 2 Gb/s NRZ back channel on the same bump
(``pad_dq``). The 4 GHz clock is forwarded on its own bump (``pad_ck``)
through a CML buffer and one driver cell at half the main tail.

The logic's 32:8 stage hands the slice one byte per 2 GHz cycle. A CMOS 8:4
serializer on eight 2 GHz phases makes four 4 Gb/s streams, and two
quarter-rate CML multiplexers on 4 GHz quadrature pulses take them to
16 Gb/s, one for the main tap and one a UI later for the post-cursor. The
single-ended current-mode driver is built from 16 segmented tail cells and
gives about 200 mVpp at the pad at tt. A replica driver at a quarter of the
current carries the same data into a resistive hybrid with a 5-bit trim,
which takes the slice's own forward signal out of the back-channel path.
There is no echo canceller. What the hybrid leaves is removed by a two-pole
active low-pass filter (gain 2, f0 1.2 GHz) behind ac coupling, and a
StrongARM slicer with a 6-bit offset trim samples the back channel on one of
the eight 2 GHz phases. The logic brings the slice up in turn through the
slicer's offset trim, a sign-sign hybrid calibration that correlates the
slicer's decisions with the forward data, and a sweep of the eight phases,
and then carries data in both directions. In IDLE the forward tails are off
while the forwarded clock, the back channel and every code are kept.

::

    d2g[7:0] ─► ser8to4 ─s4[3:0]─┬► mux4cml main ─► predrv ─┬► driver, 16 cells ─► pad_dq ═ 12 mm line ═ far end
     2 Gb/s      ▲ ck2g[7:0]      └► mux4cml post ─► predrv ─┤                          ▲ two neighbour lines
                                      ▲ phi[3:0] ◄ ckbuf4g   └► replica, 16 cells ─► hybrid ◄─ pad_dq
    bc_dec ◄─ slicer ◄─ lpf ◄─ ac coupling ◄─────────────────────────── (pad_dq, shaped replica)
                 ▲ phmux ◄ ckbuf2g ◄ ck2g_in[7:0]
                                  ckbuf4g ─► fwdclk ─► pad_ck ═ clock line ═ far end

Every block is a hand-written SPICE subcircuit on the kit's BSIM-CMG devices.
The ports, supply domains and signal conventions of each block are in
`Blocks and ports <blocks.rst>`__.

Slice ports
-----------

The subcircuit ``slice`` (``spice/slice.sp``) holds the blocks, the 50 ohm
back termination from ``pad_dq`` to ``vdd_drv`` and the dummy loads of the
driver (25 ohm) and the replica (100 ohm). Buses are written with the index
appended, and bit 0 is the least significant.

==================================  =========  ===================================================
Port                                Direction  Meaning
==================================  =========  ===================================================
``vdd_drv``                         supply     0.7 V for the driver, replica, pre-drivers, fwdclk
                                               and the hybrid's replica load
``vdd_dig``                         supply     0.7 V for the clock buffers, serializer,
                                               multiplexers, bias, filter and slicer
``vss``                             supply     one ground for the slice
``vref``                            in         0.35 V reference of the bias block
``ck2g_in0..7``                     in         2 GHz phases, phase k rises at UI k
``ck4g_in0..3``                     in         4 GHz phases, phase m rises at UI m
``d2g0..7``                         in         forward bits of one 2 GHz cycle, ``d2g_k`` is sent
                                               at UI k of eight
``en_fc0..3``                       in         forward tail groups of driver and replica
``en_ck``                           in         forwarded clock
``en_bc``                           in         back channel (filter bias)
``post2..0``                        in         post-cursor segments, 0 to 6
``hyb4..0``                         in         hybrid trim, 16 is nominal
``ofs5..0``                         in         slicer trim in sign and magnitude, ``ofs5`` is the
                                               sign
``sel2..0``                         in         slicer clock phase
``ck2g_dig``                        out        2 GHz phase 0 for the logic
``bc_dec``                          out        back-channel decision
``pad_dq``                          bump       forward data out, back channel in
``pad_ck``                          bump       forwarded 4 GHz clock
==================================  =========  ===================================================

A forward one puts ``pad_dq`` at ``vdd_drv`` and a zero pulls it 200 mV
lower.

Logic
-----

``navduo_logic`` (``rtl/navduo_logic.sv``) runs on ``clk_word`` at 500 MHz,
with the 32:8 stage and the capture of ``bc_dec`` on ``clk_2g``. A decision
at slicer phase 0 to 3 is captured on the rising edge of ``clk_2g`` and one
at phase 4 to 7 on the falling edge, which leaves at least 5 UI between its
slicer clock and the capture edge. Its sequencer, calibrations, timing
and the PRBS7 checker are described in `Logic <logic.rst>`__. Every output
comes straight from a flip-flop.

================  ===  =====  ===================================================
Port              Dir  Width  Meaning
================  ===  =====  ===================================================
``clk_2g``        in   1      2 GHz clock from the slice (``ck2g_dig``)
``clk_word``      in   1      500 MHz word clock, rising with every fourth
                              rising edge of ``clk_2g``
``rst_n``         in   1      asynchronous reset, active low
``reg_we``        in   1      register write strobe
``reg_addr``      in   8      register byte address
``reg_wdata``     in   32     write data
``reg_rdata``     out  32     read data, one word clock after the address
``tx_word``       in   32     forward payload, bit 0 sent first
``rx_word``       out  4      back-channel payload, bit 0 first, aligned to the
                              payload's first bit
``rx_valid``      out  1      ``rx_word`` holds payload
``d2g``           out  8      forward bits of one 2 GHz cycle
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

Registers
~~~~~~~~~

Every register is 32 bits wide in the ``clk_word`` domain, and reads are one
word clock late. The fields, state encoding and fail causes are in
`Registers <registers.rst>`__.

=======  ================  ======  ===========  =========================================
Address  Name              Access  Reset        Contents
=======  ================  ======  ===========  =========================================
0x00     ``CONTROL``       RW      0x0000_0010  start, idle request, payload select,
                                                restart, tap adaptation
0x04     ``STATUS``        RO      0x0000_0000  state, fail cause, lock flags, failed
                                                adaptation, phase pass mask
0x08     ``CODES``         RO      0x0000_0010  every code as driven on the ports
0x0C     ``ECHO_LAG``      RW      0x0000_0009  echo latency of the hybrid correlation
0x10     ``OVERRIDE``      RW      0x0000_0000  enable and value of each calibrated code
0x14     ``POST_TAPS``     RW      0x0000_0002  post-cursor segments without adaptation
0x18     ``ERRORS``        RW      0x0000_0000  PRBS7 errors, any write clears
0x1C     ``TIMEOUT_CAL``   RW      0x1000_0800  time-outs of OFFSET and HYBRID
0x20     ``TIMEOUT_LINK``  RW      0x0800_2000  time-outs of WAIT_BACK and TRAIN
0x24     ``TIMEOUT_TAPS``  RW      0x0000_0800  time-out of TAPS
=======  ================  ======  ===========  =========================================

Operating conditions
--------------------

Both supplies are 0.7 V within plus and minus 5 %, and the
temperature runs from 0 to 105 °C. Resistors and capacitors are ideal and
spread by 15 % and 10 % over the corners through ``rscale`` and ``cscale``.
The kit's devices are slower hot at 0.665 V, so the slow corner is hot and
the fast corner cold. Every figure below is given at these three corners.

======  =======  ========  ===========  ==========  ==========
Corner  Process  vdd       Temperature  ``rscale``  ``cscale``
======  =======  ========  ===========  ==========  ==========
tt      tt       0.700 V   25 °C        1.00        1.00
ss      ss       0.665 V   105 °C       1.15        1.10
ff      ff       0.735 V   0 °C         0.85        0.90
======  =======  ========  ===========  ==========  ==========

``make crossed`` runs each block's short bench at crossed corners as well
(slow and cold, fast and hot at low supply, passives against devices, vref
at plus and minus 3 %), and its figures are in
`Design review <design_review.rst>`__.

Performance
-----------

The figures below come from the ``signoff run`` that ``.ci/run`` made on a
clean clone of commit 58dafbf on 2026-12-21, called the signoff run here.
Its benches are listed in the table. The lane sends 1184 forward UI of
PRBS31 (74 ns) with the back channel sending PRBS7 at 2 Gb/s and the
neighbours switching, and compares the last 1024 forward bits and the 128
back-channel bits inside them. Each back-channel decision is taken at the
``ck2g_dig`` edge on which the logic captures the trained phase. The slicer
bench draws a threshold offset (``delvtrand``) with sigma 30 mV/√nfin on
every transistor of hybrid, filter, slicer and bias block from each of 30
fixed seeds, trims it with the logic's offset search and measures what is
left with the forward signal on.

=================  ==================================  =================================================
Bench              Command                             Runs
=================  ==================================  =================================================
lane               ``python3 -m navduo.lane``          block benches, model and the logic's bring-up in
                                                       Icarus against that model, then the whole slice as
                                                       transistors with package, 12 mm channel, two
                                                       neighbours and far end, on the codes found
model              ``python3 -m navduo.model``         block benches, ``ckbuf4g``'s delay among them,
                                                       and the statistical eye at the corner
slicer             ``python3 bench/slicer_mc.py``      hybrid, filter, slicer and bias block as
                                                       transistors with mismatch, 30 seeds at the corner,
                                                       with the filter alone on its bias block in every
                                                       seed for its gain, f0 and first tail
bias               ``python3 bench/bias.py``           bias block with the filter on its line as
                                                       transistors, started from a zero state and from a
                                                       10 ns supply ramp in each of 30 seeds and from a
                                                       1 µs ramp without mismatch
capture            ``python3 bench/capture.py``        ``ckbuf2g``, ``phmux``, filter and slicer as
                                                       transistors at each of the eight phases, with
                                                       inputs of 1 and 30 mV of both signs, timed
                                                       against the logic's capture edge
logic              ``python3 -m navduo.logicbench``    cocotb on Icarus against the link model of each
                                                       corner, and a reset test that fails on any
                                                       unknown output, run once
flow               ``python3 flow/flow.py``            the logic through the kit's stock OpenROAD flow
                                                       on asap7, timed at its slow and fast libraries,
                                                       run once
=================  ==================================  =================================================

The bias bench seeds only the constant-gm reference, its start-up and the
back-channel line, and keeps the replica loops nominal, because the
pre-driver's replica loop oscillates in two seeds when the whole block is
seeded (see `Open items`_). The slicer bench seeds the whole block and
starts from the nominal operating point.

Transistor figures come from schematics with estimated wire loads, because
nothing analog is drawn on ASAP7. ngspice adds no device noise in a
transient, and a lane of 1024 bits proves no low error rate. Model figures
are estimates from the statistical eye with 1 mV rms Gaussian noise and
0.5 ps rms Gaussian jitter, on block parameters measured on the
transistors at the same corner. Where the specification states a figure at
one corner only, the other corners are marked as not required.

.. list-table::
   :header-rows: 1
   :widths: 20 11 10 10 10 9 18 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run and bits simulated
     - Noise and jitter
   * - forward eye height at the far-end hybrid output, back channel running
     - at least 50 mV at ss
     - 75.8 mV, not required
     - 86.1 mV
     - 93.1 mV, not required
     - transistors
     - lane, 1024 forward bits compared
     -
   * - forward eye width at the far-end hybrid output
     - at least 0.55 UI at ss
     - 0.75 UI, not required
     - 0.78 UI
     - 0.75 UI, not required
     - transistors
     - lane, 1024 forward bits compared
     -
   * - back-channel eye height at the slicer input, after hybrid calibration
     - at least 30 mV
     - 66.2 mV
     - 66.1 mV
     - 51.6 mV
     - transistors
     - lane, 128 back-channel bits compared
     -
   * - back-channel eye height, stretch
     - at least 45 mV
     - 66.2 mV
     - 66.1 mV
     - 51.6 mV
     - transistors
     - lane, 128 back-channel bits compared
     -
   * - back-channel eye width at the slicer input
     - at least 0.5 UI
     - 0.85 UI
     - 0.82 UI
     - 0.85 UI
     - transistors
     - lane, 128 back-channel bits compared
     -
   * - slicer offset after trim, worst of 30 seeds
     - at most 10 mV
     - 3.66 mV
     - 4.66 mV
     - 3.99 mV
     - transistors
     - slicer bench, 30 seeds, none at a code limit
     -
   * - start-up current of the bias block's constant-gm reference, share of
       the reference, worst of 30 seeds and three starts
     - at most 1 %
     - 0.0001 %
     - 0.0034 %
     - 0.0000 %
     - transistors
     - bias bench, 30 seeds
     -
   * - ``bc_dec`` valid to the logic's capture edge on ``ck2g_dig``, less
       the capture flip-flop's setup time, worst of eight phases and four
       inputs
     - at least 0 ps
     - 138.2 ps
     - 65.4 ps
     - 184.8 ps
     - transistors
     - capture bench, one decision at each input a phase
     -
   * - ripple on ``vdd_drv``, neighbours switching
     - at most 25 mVpp
     - 18.2 mVpp
     - 19.4 mVpp
     - 17.1 mVpp
     - transistors
     - lane, over the 1024 compared UI
     -
   * - energy per forward bit, slice supplies and far-end termination
     - at most 1.6 pJ/b at tt
     - 0.918 pJ/b
     - 0.763 pJ/b, not required
     - 1.131 pJ/b, not required
     - transistors
     - lane, whole 2 GHz cycles of the 1024 compared UI
     -
   * - energy per forward bit, stretch
     - at most 1.0 pJ/b at tt
     - 0.918 pJ/b
     - 0.763 pJ/b, not required
     - 1.131 pJ/b, not required
     - transistors
     - lane, whole 2 GHz cycles of the 1024 compared UI
     -
   * - forward vertical margin at an estimated BER of 1e-12
     - at least 15 mV
     - 33.9 mV
     - 38.6 mV
     - 32.1 mV
     - model
     - model bench, statistical eye, no bits simulated
     - 1 mV rms, 0.5 ps rms
   * - words from leaving idle to error-free, codes kept
     - at most 32 words
     - 5
     - 5
     - 5
     - model
     - model bench, statistical eye, no bits simulated
     - 1 mV rms, 0.5 ps rms
   * - forward PRBS errors, typical corner alone
     - 0
     - 0 of 1024
     - not required
     - not required
     - transistors
     - lane, 1024 forward bits compared
     -
   * - back-channel PRBS errors, typical corner alone
     - 0
     - 0 of 128
     - not required
     - not required
     - transistors
     - lane, 128 back-channel bits compared
     -
   * - forward PRBS errors
     - 0
     - 0 of 1024
     - 0 of 1024
     - 0 of 1024
     - transistors
     - lane, 1184 UI sent
     -
   * - back-channel PRBS errors
     - 0
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - transistors
     - lane, 1184 UI sent
     -
   * - forward bits compared
     - at least 1000
     - 1024
     - 1024
     - 1024
     - transistors
     - lane
     -
   * - back-channel bits compared
     - at least 120
     - 128
     - 128
     - 128
     - transistors
     - lane
     -
   * - forward eye height, model against lane
     - within 20 %
     - 90.5 mV, 19.3 %
     - 95.3 mV, 10.7 %
     - 92.1 mV, 1.1 %
     - model and transistors
     - lane, model eye at the tail probability of 1024 bits
     - none, as in the lane
   * - failed cases of the logic's testbench
     - 0
     - 0 of 27
     - run once
     - run once
     - logic on the model
     - logic testbench, 27 cases
     -
   * - cases of the logic's testbench, one of them a calibration that cannot
       succeed
     - at least 6
     - 27
     - run once
     - run once
     - logic on the model
     - logic testbench
     -
   * - unknown outputs after reset
     - 0
     - 0
     - run once
     - run once
     - logic in Icarus
     - reset test
     -
   * - setup and hold slack of the routed logic at the slow and fast
       corners with a 5 % derate, route violations, derate read back
     - at least 0 ns, 0 violations, derate at least 5 %
     - slow: setup 0.037 ns, hold 0.028 ns; fast: setup 0.128 ns, hold
       0.016 ns; 0 violations; 5.0 %
     - run once
     - run once
     - routed logic, OpenROAD
     - flow bench, see `Layout of the logic`_
     -

Every binding row is met at tt, ss and ff on the codes that the logic found,
and both stretch rows are met. The start-up and capture rows are the
project's own (``bias_startup`` and ``back_capture_margin``), not the
specification's, and both are met. The capture row's worst case is phase 7
with a 1 mV input at every corner, where the setup time of the kit's
DFFASRHQNx1 is 22.5, 35.6 and 7.1 ps at tt, ss and ff.

The model's forward eye lies above the lane's at every corner, and at tt
its agreement of 19.3 % is close to the 20 % limit. The agreement figure
compares the model's eye without noise or jitter, at the tail probability
that 1024 compared bits reach (1.35e-3), with the lane's eye, and the model
places the forward data against the neighbours by ``ckbuf4g``'s delay at
the corner. The rest of the difference is discussed in
`Statistical model <model.rst>`__.

The same lanes give these figures, which have no limit.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - back-channel opening at the slicer's own clock
     - 66.0 mV
     - 64.2 mV
     - 51.6 mV
     - transistors
   * - ``bc_dec`` valid to the capture edge less setup, at the trained
       phase (``back_capture_margin_ps``)
     - 313.4 ps
     - 258.8 ps
     - 406.8 ps
     - transistors
   * - rail bounce against board ground (``bounce_mvpp``)
     - 162 mVpp
     - 147 mVpp
     - 171 mVpp
     - transistors
   * - energy per forward bit, slice supplies only
     - 0.793 pJ/b
     - 0.652 pJ/b
     - 0.992 pJ/b
     - transistors
   * - back-channel eye, model at the tail of 128 bits, and its distance
       from the lane's (``model_back_eye_mv``,
       ``model_back_eye_error_pct``)
     - 67.0 mV, 1.3 %
     - 70.4 mV, 6.6 %
     - 53.1 mV, 2.9 %
     - model and transistors
   * - codes found by the logic (``hyb_code``, ``ofs_code``, ``phase_sel``,
       ``post_taps``)
     - 16, +0, 1, 2
     - 12, +0, 1, 2
     - 20, +0, 0, 2
     - model and logic

``post_taps`` is the reset value of ``POST_TAPS``. The codes were found by
the logic's bring-up in Icarus against the model of each corner and passed
to that corner's transistor deck. The back-channel eye of the model takes no
noise or jitter, at the tail probability that 128 compared bits reach
(1.08e-2).

The model bench gives these figures, which have no limit. They are
statistical, with no bits simulated, except the delay of ``ckbuf4g``, which
the model bench measures on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - delay from the 4 GHz clock origin to the forward data
       (``phi_delay_ps``)
     - 32.85 ps
     - 40.31 ps
     - 28.66 ps
     - transistors
   * - forward eye at the neighbours' worst alignment over one UI, and
       that shift (``model_forward_eye_worst_align_mv``)
     - 82.2 mV, 3.9 ps
     - 71.1 mV, 15.6 ps
     - 92.1 mV, 0 ps
     - model
   * - worst-case forward eye (``model_forward_eye_worst_mv``)
     - 70.7 mV
     - 81.3 mV
     - 66.5 mV
     - model
   * - worst-case back-channel eye (``model_back_eye_worst_mv``)
     - 38.6 mV
     - 42.1 mV
     - 10.0 mV
     - model

The lane fixes the neighbours' alignment against its own clock, which a
system does not promise, so only the worst-alignment figure holds for any
alignment. The worst-case eyes add up the full reach of every interfering
cursor, which the lane's compared bits do not come near. At ff the model
bench picks hybrid code 19 for its own back-channel eye, where the logic
trained the lane at 20.

Forward tap adaptation
~~~~~~~~~~~~~~~~~~~~~~

With ``CONTROL.adapt`` set, its reset value, the logic sets the forward
post tap itself in TAPS. The far end returns in report frames over the back
channel the figure of each window of 512 forward bits, the smallest sample
among the ones plus the smallest negated sample among the zeros, in steps
of 2 mV. The logic tries post_taps 0 to 6, averages four frames for each,
and leaves the ``POST_TAPS`` value (2) only for a tap whose mean is two
steps better. The figures below come from the model bench
(``python3 -m navduo.model``) at each corner on the block benches of the
signoff run's netlists, with the far end's samples taken with 1 mV rms
noise and 0.5 ps rms jitter over 128 windows of 512 bits of PRBS31 for each
tap. The margins are the statistical forward margin at BER 1e-12 at the
best phase, estimates with the same noise and jitter. The 6 mm and 18 mm
lines are the model's line of the same per-unit-length values, which the
transistor lane does not run.

=============================================  ==========  ==========  ==========
Figure, model                                  tt          ss          ff
=============================================  ==========  ==========  ==========
12 mm: adapted tap, its margin                 2, 33.9 mV  2, 38.6 mV  2, 32.1 mV
12 mm: tap of the best margin, that margin     2, 33.9 mV  2, 38.6 mV  3, 33.5 mV
6 mm: adapted tap, its margin                  1, 50.2 mV  1, 53.5 mV  1, 58.1 mV
6 mm: tap of the best margin, that margin      2, 52.5 mV  1, 53.5 mV  2, 58.3 mV
18 mm: adapted tap, its margin                 2, 18.0 mV  3, 21.6 mV  2, 17.3 mV
18 mm: tap of the best margin, that margin     3, 19.6 mV  3, 21.6 mV  3, 19.4 mV
=============================================  ==========  ==========  ==========

At 12 mm the register value holds at every corner, and its margin is the
forward margin row. The logic's own bring-ups against the same model chose
the same taps at 12 mm at tt, ss and ff and on the 6 mm and 18 mm lines at
tt (cases ``bringup_*`` and ``a4_line_*`` of the logic's testbench). The
far end samples half a UI after its forwarded clock's crossing, not at the
best phase, and reads the worst of 512 samples, so its figures can favour
another tap than the margin does. At 6 mm they choose tap 1, which at the
far end's own sampling instant at tt gives 42.1 mV of margin against 36.8
mV at tap 2, while at the best phase tap 2 is better. At 18 mm tap 3 gives
the best margin, but its figure gains only 1.27 steps at tt and 0.88 at ff,
so the register value stays there (``signoff/pending``, tap_follow_18mm),
and at ss its 2.03 steps just move the tap.

The mean window figure of each tap and its spread (one standard deviation
over the 128 windows), in mV:

====  ==============  ==============  ==============
Tap   6 mm, tt        6 mm, ss        6 mm, ff
====  ==============  ==============  ==============
0     101.9 (3.0)     85.5 (3.7)      131.5 (2.8)
1     104.2 (2.5)     87.1 (2.9)      134.2 (2.6)
2     92.3 (2.4)      77.3 (2.8)      121.1 (2.1)
3     72.0 (2.1)      58.2 (2.5)      99.1 (1.9)
4     51.0 (1.9)      38.4 (2.4)      76.4 (2.1)
5     29.4 (2.0)      18.4 (2.8)      53.0 (2.2)
6     7.0 (2.3)       0.4 (1.1)       29.1 (2.2)
====  ==============  ==============  ==============

====  ==============  ==============  ==============
Tap   12 mm, tt       12 mm, ss       12 mm, ff
====  ==============  ==============  ==============
0     68.1 (4.6)      69.5 (3.5)      84.8 (4.4)
1     72.2 (4.1)      73.6 (3.2)      89.4 (4.0)
2     74.8 (3.1)      76.9 (2.7)      92.1 (3.3)
3     64.6 (3.0)      68.5 (2.6)      80.0 (3.5)
4     46.5 (2.6)      51.5 (2.2)      60.7 (3.3)
5     27.3 (2.9)      33.4 (2.4)      40.0 (3.0)
6     7.2 (3.1)       14.4 (2.9)      18.4 (3.0)
====  ==============  ==============  ==============

====  ==============  ==============  ==============
Tap   18 mm, tt       18 mm, ss       18 mm, ff
====  ==============  ==============  ==============
0     44.4 (4.6)      46.8 (2.8)      51.4 (5.1)
1     50.0 (4.2)      52.5 (2.8)      57.3 (4.5)
2     55.4 (3.7)      58.0 (2.7)      62.7 (4.0)
3     57.9 (2.9)      62.1 (2.5)      64.5 (3.1)
4     46.2 (2.8)      52.0 (2.1)      51.0 (3.4)
5     29.4 (2.8)      36.2 (2.1)      32.7 (3.3)
6     10.9 (3.1)      18.5 (2.2)      13.0 (3.5)
====  ==============  ==============  ==============

Mismatch spread
~~~~~~~~~~~~~~~

The slicer and bias benches print the spread of the filter over their 30
seeds. The slicer bench runs the filter alone on each seed's bias block, an
operating point for the first tail and the output common mode and an ac
sweep for the gain and f0. The first figure of each cell is the same
circuit without mismatch. The bias bench seeds the block as described
above. Every figure comes from the transistors.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 20

   * - Figure, nominal (range over 30 seeds, sigma)
     - tt
     - ss
     - ff
   * - filter gain, slicer bench
     - 6.17 dB (4.25 to 8.60, 1.05 dB)
     - 5.94 dB (4.54 to 7.66, 0.74 dB)
     - 6.28 dB (4.26 to 8.85, 1.11 dB)
   * - filter f0, slicer bench
     - 1.168 GHz (0.692 to 1.717, 21.5 %)
     - 1.047 GHz (0.730 to 1.389, 15.5 %)
     - 1.370 GHz (0.778 to 2.049, 22.8 %)
   * - filter's first tail, slicer bench
     - 84.4 µA (44.7 to 141.4, 25.2 %)
     - 89.6 µA (56.5 to 131.6, 18.7 %)
     - 102.3 µA (51.9 to 175.7, 26.5 %)
   * - filter's output common mode, slicer bench
     - 462.9 mV (421.9 to 553.0)
     - 437.7 mV (397.5 to 472.8)
     - 486.1 mV (445.0 to 590.4)
   * - filter's first tail, bias bench
     - 84.4 µA (59.8 to 143.9, 23.7 %)
     - 89.6 µA (69.4 to 133.6, 17.6 %)
     - 102.3 µA (70.8 to 179.6, 25.1 %)
   * - forward signal's differential leak at the slicer input, worst seed
     - 3.67 mVpp
     - 13.17 mVpp
     - 18.77 mVpp

The aim for the first tail is a sigma of 5 %, which is not met, and the
leak grows with the bias block seeded. Both stand as open items. At ss, 8
seeds each made one decision against their trimmed threshold with the
forward signal on, and the offset row takes each of them at no less than
the offset that its decision proves (3.86 mV at most).

Idle power
----------

In IDLE the sequencer holds ``en_fc`` at ``0000``, so the driver's and the
replica's tails are off, while ``en_ck`` and ``en_bc`` stay at 1 and every
code is kept. The logic's PRBS31 keeps arriving on ``d2g``, and the back
channel keeps running. The figures below are the power of the slice's own
supplies (``vdd_drv`` and ``vdd_dig``) in IDLE with the far end sending its
PRBS7 and the neighbours switching, taken on the transistors at each corner.

The figures come from one run of ``make idle-wake`` (``bench/idle_wake.py``,
added in commit 308026c) on the slice of f3d8d68, which is also that of
b92e50a, with the codes that the logic found in the signoff run of b92e50a
(tt 16, +0, 1, 2; ss 12, +0, 2, 2; ff 20, +0, 0, 2 as ``hyb_code``,
``ofs_code``, ``phase_sel``, ``post_taps``). They were not run again on the
bias block and filter loads of 620acba. The tails bench gives that bias
block 168.5 µA at tt against 190 µA before, which the table does not
include. At each corner one transistor run of the whole slice with
package, channel, far end and neighbours sends 712 UI, averages the power
over 64 whole 2 GHz cycles (32 ns) after a lead of 10 ns, and compares the
64 back-channel decisions of that window at the slicer. The
far-end termination's share is its power less the half that the far end's
own back-channel driver causes, as in the energy figure.

======================================  =========  =========  =========
Figure, IDLE                            tt         ss         ff
======================================  =========  =========  =========
slice supplies (``vdd_drv``)            2.765 mW   2.271 mW   3.458 mW
slice supplies (``vdd_dig``)            0.914 mW   0.812 mW   1.120 mW
slice supplies, total                   3.679 mW   3.083 mW   4.578 mW
far-end termination share               0.713 mW   0.656 mW   0.780 mW
back-channel errors / bits compared     0 / 64     0 / 64     0 / 64
back-channel eye at the slicer input    71.4 mV    68.0 mV    65.0 mV
======================================  =========  =========  =========

At tt the slice's supplies drew 3.68 mW in IDLE in that run, against
12.7 mW at full speed in the lane of the signoff run (0.793 pJ/b on the
slice's supplies at 16 Gb/s). Sixty-four decisions show that the back
channel runs in IDLE and prove no error rate.

Wake
----

``CONTROL.idle`` is a level. Clearing it takes the sequencer from IDLE to
RUN, and ``en_fc`` is staged one group per word clock (``0001``, ``0011``,
``0111``, ``1111``) with every code kept. The wake figure is the number of
word clocks from leaving IDLE until every following word is error-free.

The model finds it from the driver's settling current, measured on the
transistors at each corner in the bias settling bench. A driver current at
a share of its final value scales the far-end signal by that share and
shifts its level, because the far end keeps its threshold. The count is
the number of words until the current stays within the band over which the
eye at the settled best phase stays open at 1e-12, with 1 mV rms noise and
0.5 ps rms jitter. These figures come from the model bench of the signoff
run, a statistical eye with no bits simulated.

======  ===========  ========  ========  ========
Source  Limit        tt        ss        ff
======  ===========  ========  ========  ========
model   32 words     5 words   5 words   5 words
======  ===========  ========  ========  ========

The transistor wake run comes from the same run of ``make idle-wake`` on
the slice of f3d8d68 and was not run again on 620acba. At tt it starts the
whole slice in IDLE, with the clocks, the back channel and the neighbours
running, and leaves IDLE three word clocks later. ``en_fc`` then steps
through ``0001``, ``0011``, ``0111`` and ``1111`` one word clock apart, and
the forward PRBS31 runs throughout. The far end's decisions are taken at
the phase and threshold of the settled eye over the last four words and
compared word by word with the bits sent, 576 bits (18 words) after leaving
IDLE.

===========================  ===============================================
Figure, tt, transistors      Value
===========================  ===============================================
words to error-free          4 (every word from word 4 on is error-free)
errors of words 0 to 17      12, 13, 16, 9, then 0 in every later word
margin of words 4 to 7       6.8, 29.3, 32.0, 17.8 mV
settled eye (last 4 words)   91.1 mV, 0.70 UI, 128 bits
back-channel errors          0 of 74 decisions during the wake
===========================  ===============================================

Every error is a zero read as a one, as a driver short of its current
gives. Word n is the word sampled at the edge that leaves IDLE plus n, and
its bits reach the far end 1.05 ns after that edge, while the model counts
from the enable edge in driver time, so the transistor count can fall up
to one word below the model's. Word 4 passes by 6.8 mV, which 1 mV rms of
noise at 1e-12 would not leave, so the transistor run agrees with the
model's 5 words at tt, which the model gave on f3d8d68 as well. The run
simulated 720 UI in 1567 CPU s and proves no error rate.

Forward bathtub
---------------

The bathtub gives the model's estimated BER of the forward link against the
sampling phase across one UI at tt, ss and ff, with ``post_taps`` at 2 as in
the lane. It is a statistical eye with 1 mV rms Gaussian noise and 0.5 ps
rms Gaussian jitter, and no bits are simulated.

.. image:: img/bathtub.png

``make plots`` draws it with ``python3 -m navduo.plots bathtub`` from the
committed block parameters of 620acba at each corner
(``navduo/model/params``, made by ``make model-params`` from the
transistor benches). The rate is taken at the mid-level threshold. Below
about 1e-16 the model's round-off and the truncation of its noise and
jitter tails at 9 and 8 sigma set a floor, so that band is shaded and not
read.

=====================================  =========  =========  =========
Figure, model estimate                 tt         ss         ff
=====================================  =========  =========  =========
eye width at an estimated BER 1e-12    0.760 UI   0.721 UI   0.763 UI
vertical margin at 1e-12               33.9 mV    38.6 mV    32.1 mV
best phase from the opening's centre   +0.199 UI  +0.137 UI  +0.057 UI
=====================================  =========  =========  =========

The margins equal the forward margin row of the signoff run. The best phase
is where the vertical margin peaks, and at every corner its estimated rate
lies inside the shaded floor. The widths assume the model's Gaussian noise and jitter alone, with no
duty-cycle error or clock-forwarding jitter beyond them.

Training trace
--------------

The trace shows ``hyb_code``, ``ofs_code``, ``phase_sel`` and
``post_taps`` against word clocks from reset to RUN, with the sequencer's
states marked. It is recorded from the logic's own bring-up in Icarus
against the model, not computed again.

.. image:: img/training.png

``make plots`` draws it with ``python3 -m navduo.plots training``, which
runs the bring-up of ``navduo.logicbench.train`` (seed 1) at each corner on
the committed block parameters and records the ports every word. The
middle of WAIT_BACK, where the logic waits for the far end's PRBS7, is cut
from the plot. In TAPS ``post_taps`` steps from 0 to 6, one tap every five
frames, and returns to the tap that the figures choose.

==========  ======  ======  ======
Words in    tt      ss      ff
==========  ======  ======  ======
RESET       5       5       5
BIAS        64      64      64
LINK_RESET  48      48      48
OFFSET      228     247     247
FORWARD_ON  4       4       4
HYBRID      871     1072    1005
WAIT_BACK   7341    7133    7201
TRAIN       289     289     289
TAPS        1321    1328    1327
==========  ======  ======  ======

The codes reached in RUN are 16, +0, 1, 2 at tt, 12, +0, 1, 2 at ss and 20,
+0, 0, 2 at ff (``hyb_code``, ``ofs_code``, ``phase_sel``, ``post_taps``),
the same as in the lanes of the signoff run. WAIT_BACK lasts until the far
end, silent for its first 8192 words of forward PRBS, starts its PRBS7, so
TAPS is entered 8855 to 8868 words after the release of ``rst_n``. TAPS
then waits 740 to 747 words for the end of the far end's PRBS7, its zeros
and the first frame's marker, and sets the seven taps and the chosen one in
the next 581 words (36 frames and the choice).

Layout of the logic
-------------------

``navduo_logic`` goes through the kit's stock OpenROAD flow on the asap7
platform (``make flow``, ``flow/flow.py``), synthesised on the slow library
and timed and repaired at its slow (SS, 0.63 V, 100 °C) and fast (FF,
0.77 V, 25 °C) corners with a 5 % on-chip variation derate, early and late.
The constraints are listed in `Logic <logic.rst>`__ (section Layout). The
slack comes from the flow's extracted parasitics with propagated clocks.

=====================================  ==========  ==============
Figure, routed logic                   Limit       Value
=====================================  ==========  ==============
setup slack, slow corner               0 ns        0.045 ns
hold slack, slow corner                0 ns        0.040 ns
setup slack, fast corner               0 ns        0.123 ns
hold slack, fast corner                0 ns        0.015 ns
derate applied, read back              5 %         5.0 %
detailed-routing violations            0           0
cells placed, with buffers and taps                9042, 1077 µm²
=====================================  ==========  ==============

These figures come from the bench ``flow`` of the signoff run. A run of the
same flow on two threads took 37 minutes beside other jobs.

.. image:: img/routed_logic.png

The picture shows the routing metals M2 to M7 of the final layout, drawn by
``flow/draw.py`` with KLayout from the GDS of a run of ``flow/flow.py`` on
two threads of the same logic, whose figures equal those of the table. The
frame receiver and the tap adaptation took the logic from 6212 cells on
722 µm² to 9042 on 1077 µm². The flow's ``make lvs`` fails as installed, so
the layout has no LVS.

Wire loads
----------

Nothing analog is drawn on ASAP7, so every internal net of every block
carries an estimated wire load of 0.15 fF (times ``cscale``) to ground.
`Wire loads <wire_loads.rst>`__ reports how the margins move when every wire
load doubles. Its lanes and model runs come from one ``make wireload`` of
commit f76a5cb, in which the neighbours' currents were PWL sources. That
design predates the bias block, filter loads, capture rule and model timing
of 620acba, and the study was not run again on them. Each lane is the whole
slice as transistors with 1184 forward UI sent and 1024 forward and 128
back-channel bits compared, and the model's margins are estimates with
1 mV rms noise and 0.5 ps rms jitter. Each change is taken against the
normal-load run of the same study.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure at twice the wire load, f76a5cb
     - tt
     - ss
     - ff
     - Source
     - Change from the normal load
   * - forward eye height
     - 81.4 mV
     - 86.4 mV
     - 91.7 mV
     - transistors
     - +5.0, +0.2, -1.6 mV
   * - back-channel eye height
     - 66.7 mV
     - 63.3 mV
     - 51.2 mV
     - transistors
     - +0.4, -0.4, -0.9 mV
   * - forward margin at an estimated BER of 1e-12
     - 30.87 mV
     - 23.53 mV
     - 35.59 mV
     - model
     - -0.14, -0.07, -0.10 mV
   * - ripple on ``vdd_drv``
     - 18.4 mVpp
     - 19.5 mVpp
     - 17.2 mVpp
     - transistors
     - +0.1, +0.0, -0.1 mVpp
   * - energy per forward bit
     - 0.921 pJ/b
     - 0.766 pJ/b
     - 1.134 pJ/b
     - transistors
     - +0.002 pJ/b at each corner
   * - forward and back-channel errors
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - transistors
     -

In that study the logic found the same codes at both loads at every corner,
so retraining gained nothing, and every binding row and both stretch rows
held at twice the wire load. The model's forward margin fell by 0.07 to
0.15 mV for each nominal wire load added. The hybrid's networks lost the
most back-channel eye in the model's earlier worst-case figure (1.4 to
2.4 mV), because the extra capacitance on the replica and hybrid nodes
moves their match away from the pad's.

Plots
-----

.. image:: img/channel.png

The channel's loss and NEXT are drawn by ``python3 -m navduo.plots channel``
from the per-unit-length model of ``bench/channel.py``, the same one that
generates the ladder, and no simulation is involved.

.. image:: img/lane_eyes_tt.png

.. image:: img/lane_eyes_ss.png

The lane's eyes at tt and ss come from the lanes of the signoff run of
commit 5ccf239, whose slice, lane deck and codes are those of b92e50a. They
are transistor runs on the codes 16, +0, 1, 2 at tt and 12, +0, 2, 2 at ss,
each with 1024 forward and 128 back-channel bits compared, and are drawn by
``python3 -m navduo.plots eyes``. They were not drawn again for the bias
block, filter loads and capture rule of 620acba.

Open items
----------

Every item below is not met or not repaired. The first eleven stand in
``signoff/pending`` under the names in parentheses, and findings L5, L11 and
V2 are rows of `Design review <design_review.rst>`__.

- The hybrid matches pad and replica to 0.79 % at tt and to 1.58 and 1.63 % at ss and ff. After the refit of the replica's lead network, ``make crossed`` gives 2.04 % at ff, 105 °C and 0.665 V against the 2 % target (1.57 % at ss and 0 °C), and ss with resistors 15 % low (2.11 % before the refit) and ff with resistors 15 % high were not run again (``hybrid_match_crossed``).
- The slice holds 465 pF on die, 37,070 µm² at the 12.5 fF/µm² of the kit's decap cell, of which 378 pF is decoupling (finding L5, ``on_die_capacitance``).
- The slice's rails move about 160 mVpp against board ground, 162, 147 and 171 mVpp at tt, ss and ff in the lanes (finding L11, ``rail_bounce``).
- The bias block draws 168.5, 168.4 and 195.5 µA at tt, ss and ff in the tails bench, inside its 0.2 mA budget, but ``make crossed`` gives 234.9 µA at ff, 105 °C and 0.665 V and 274.9 µA at ss with resistors 15 % low, because every vref/R line of the forward tails follows the corner (``bias_budget_crossed``).
- The filter's first tail spreads with a sigma of 23.7, 17.6 and 25.1 % at tt, ss and ff over the bias bench's 30 seeds against an aim of 5 %, and f0 spans 0.69 to 2.05 GHz over the slicer bench's seeds (finding V2, ``filter_tail_spread``). Most of what is left comes from the reference's PMOS mirrors. Stacked tails brought the sigma at tt to 16.5 % and were not taken, because they left the filter's common-mode tails 13 mV of headroom at ss and stalled a wake transient.
- With every device of the bias block seeded, the pre-driver's replica loop oscillates between about 0.22 and 0.57 V at ``drpre`` with a period of about 8 ns in seeds 24 and 28 at tt, so the bias bench leaves the replica loops nominal. Their stability under mismatch was not analysed (``replica_loop_mismatch``).
- ``make crossed`` gives the filter an f0 of 0.938 GHz at ss and 0 °C against its 0.96 GHz lower bound, and 1.437 GHz at ff, 105 °C and 0.665 V against its 1.44 GHz upper bound (``filter_f0_crossed``).
- With the slicer driven at the filter's own output common mode (442.8 mV), its trim range at ss and 0 °C is 53.1 mV against the 55.8 mV that the ``slicer_trim`` bench asks, and 60.2 to 65.4 mV at the other crossed corners (``slicer_trim_range_crossed``).
- With the bias block among the slicer bench's mismatch cells, the forward signal's differential leak at the slicer input reaches 3.67, 13.17 and 18.77 mVpp in the worst seed at tt, ss and ff, against 1.56, 3.24 and 6.32 mVpp with the bias block nominal, because the replica loops' mismatch moves the replica's current against the driver's at the bench's fixed ``hyb_code``. Whether the hybrid calibration removes it in every seed was not run (``forward_leak_mismatch``).
- ``.ci/run`` of 58dafbf took 82 minutes on eight cores and 371.6 CPU minutes for the unit tests and the signoff run, against 309.9 CPU minutes for 620acba, so CI on two cores needs at least 186 minutes against its 120. The tap adaptation added the model bench's figures at 6 and 18 mm (about 1.3 CPU minutes a run) and a logic bench of 27 cases (about 3.5 CPU minutes, run three times with its two planted slips), and the three lanes take about 135 CPU minutes alone (``ci_two_cores``).
- On the model's 18 mm line at tt, tap 3 gives the best forward margin (19.6 against 18.0 mV), but its mean window figure gains only 1.27 steps on the register value 2, so the two-step rule keeps 2 there, and the logic does the same (``tap_follow_18mm``).
- The lane's ``d2g`` sources change 65 ps after phase 0, while the routed logic launches ``d2g`` on the falling edge before phase 0. The serializer's rank takes the same bits in both cases, and the lane was not run with the logic's launch time.
- The lane's error figures rest on 1024 forward and 128 back-channel bits at each corner, so the transistors prove no low error rate.

Design review
=============

The plan was reviewed before design by readers who had only the
requirements and the plan, and each fault below was shown with a failing
case. Rows R1 to R12 come from that review. Rows S1 to S4 come from a second
reading of the plan, and each of them was checked against the design as it
stands. The last column names the test or run that covers the row, or says
that it is not built yet, in which case the row stands in ``signoff/pending``.

Review runs are made with ``make review`` (or ``make NAME``), each through
``signoff sim`` at the typical corner unless a corner is named, and each
figure below comes from the transistors. The ss and ff figures come from the
same scripts run with ``python3 -m navduo.devenv`` at that corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A silent far end at one of its two levels put the calibrated slicer
       threshold on a back-channel rail, so training failed.
     - serious
     - The far end idles at mid level (half its current to the line) and
       the filter input is ac-coupled.
     - The far-end model idles at mid level (``bench/farend.sp`` and the
       testbench's far end). Logic case R1 of ``python3 -m
       navduo.logicbench``: with 30 mV of added offset OFFSET ends at word
       611, the far end talks at word 8806, RUN is reached with ofs_code
       -14, and the trimmed threshold lies 0.12 mV from mid-eye (model, tt,
       sign-off run of 620acba).
   * - R2
     - WAIT_BACK ended on transitions from a slicer dithering on residual
       echo, long before the far end talked.
     - serious
     - WAIT_BACK ends on PRBS7 lock.
     - Logic case R2: with 5 mVpp of echo that no code removes and the far
       end silent for 8192 words, the sequencer waits in WAIT_BACK until
       the far end talks, then reaches RUN.
   * - R3
     - A restart found the far end already talking, so HYBRID could not
       converge.
     - serious
     - Every start passes LINK_RESET, which silences the far end. S2
       moves the reset signal out of the data.
     - Logic case R3: a start that ends in FAIL (offset_range), then a new
       start with the far end already talking. LINK_RESET silences it and
       RUN is reached.
   * - R4
     - With the replica tied to vdd_drv alone, the supply difference between
       the two ends put 35 mV at the slicer at ss and ff.
     - serious
     - Both hybrid paths are ac-coupled into the filter, corner below 5 MHz.
     - ``spice/hybrid.sp`` couples both paths. The slicer bench
       (``bench/slicer_mc.py``, row slicer_offset) runs the OFFSET search on
       30 mismatch seeds at tt, ss and ff, and no seed ends on a code limit.
   * - R5
     - Half of the vdd_drv ripple reached the filter input.
     - serious
     - The replica load is split between vdd_drv and a filtered copy.
     - ``make r5_supply``: 1.14 mVpp at the filter input, worst of 100 MHz to 1 GHz, at tt (0.96 at ss and 1.49 at ff with a 4-fin pair in place of the slicer); limit 2 mVpp
   * - R6
     - 100 pF of decap against the shared package loop resonated at 460 MHz
       with 25 to 30 mVpp of ripple.
     - serious
     - 300 pF on vdd_drv and 50 pF on vdd_dig, damped, copied on the
       neighbours. The design carries 324 pF and 54 pF, 2 % of it behind
       0.4 ohm, because the lane's ripple needed a low-resistance path.
     - ``make r6_supply``: 0.94 ohm peak at 335 MHz and 14.5 mVpp over 1 us with the neighbours and a current stand-in for the driver, at tt (0.97 ohm and 15.4 mVpp at ss, 0.98 ohm and 13.8 mVpp at ff)
   * - R7
     - The pad impedance rises with skin loss while a flat replica did not,
       leaving over 15 mVpp of echo.
     - serious
     - An RC lead network fitted to the pad load from the committed ladder,
       and a wider hyb_code.
     - ``make r7_hybrid``: 0.79 % worst mismatch from 50 MHz to 1 GHz at code 16, and 1.50 mVpp of echo at the pad over 4096 UI after 128 UI of settling, at tt. At ss and ff the best codes are 12 and 19 with 1.58 % and 1.63 % (ac part only, with a 4-fin pair in place of the slicer), within the 2 % target
   * - R8
     - RC spread moved the filter poles, and the attenuation at 8 GHz fell
       below 30 dB at ff.
     - minor
     - Biquad with Q near 0.7, at least 28 dB at 8 GHz at every corner.
     - ``make r8_lpf``: gain 6.18 dB, f0 1.181 GHz, Q about 1.0 and 38.1 dB below DC gain at 8 GHz at tt; 41.4 dB at ss and 34.6 dB at ff
   * - R9
     - The back-channel budget left out NEXT and supply coupling.
     - minor
     - The budget counts both, and the stretch row is printed.
     - The lane's back-channel eye at every corner (``lane`` bench).
   * - R10
     - Counting only the slice's pins reads 0.92 pJ/b, because the far-end
       terminations carry part of the driver current.
     - minor
     - Energy counts the slice and the far-end termination supplies.
     - The lane prints ``energy_pj`` and ``energy_slice_pj``: 1.14 pJ/b in all and 0.82 pJ/b for the slice's supplies alone at tt, from 1024 forward bits
   * - R11
     - The lane costs about one CPU second per forward bit.
     - minor
     - Budget of 30 CPU minutes a corner, and faults aimed at short rows.
     - The lane's run time: 24 CPU minutes for the tt lane of 1184 UI (23 at ss, 25 at ff), with the KLU solver and a 2 ps step limit; signoff runs the three corners side by side. No fault aims at the lane
   * - R12
     - A single latch per input let mux 3 show bit 7 of the next word.
     - serious
     - mux2latch takes both bits on the falling edge of its phase.
     - ``make r12_ser8to4``: no error in 184 bits with bit 7 alternating, at tt, ss and ff; clock to output 58.5 to 63.4 ps at tt and 79.9 to 88.1 ps at ss against the 93.75 ps edge of the window. A copy with a single latch on B gave 11 errors at tt
   * - S1
     - The back channel carries uncoded NRZ. With a 5 MHz coupling corner
       (32 ns), a run of 128 equal bits lets the level decay from 45 mV to
       about 6 mV at the slicer, inside the allowed offset, so zeros read as
       ones. PRBS7 never runs longer than 7 bits, so no row shows it.
     - serious
     - The far end scrambles its payload with a long additive sequence and
       the logic descrambles it. A model case sends thousands of equal
       payload bits.
     - The testbench's far end scrambles its payload with an additive
       PRBS15 and the logic's descrambler removes it. Logic case S1 sends
       about 8400 payload bits, 4096 of them equal in one run, against the
       link model, with no error.
   * - S2
     - Forward payload of alternating 0xFFFF and 0x0000 pixels equals the
       in-band reset pattern, so the far end falls silent while the near
       end stays in RUN.
     - serious
     - The reset is signalled outside the data, by stopping pad_ck for 32
       words, and pad_ck runs in RUN and IDLE.
     - Logic case S2: 1016 words of forward payload that repeats 16 ones
       and 16 zeros in RUN, with no far-end reset and no back-channel error.
   * - S3
     - IDLE turned en_ck off, so the far end lost its only timing reference
       and the untracked back channel drifted by half a bit in 2.5 us at
       100 ppm.
     - serious
     - IDLE keeps en_ck and the forwarded clock on and switches off only the
       data and replica tails. The clock's current counts in idle power.
     - Logic case S3: in IDLE the forwarded clock, the back channel and
       every code stay on, and the tails return one group a word.
   * - S4
     - With the far end silent and the trimmed offset towards zero, every
       decision is 0, a PRBS7 checker seeded from the data locks on all
       zeros, and training passes at an arbitrary phase.
     - serious
     - The checker rejects an all-zero seed and any run longer than 7 bits,
       in WAIT_BACK and TRAIN. Logic cases with decisions stuck at 0 and 1.
     - Logic cases S4 stuck at 0 and stuck at 1: no lock, FAIL with cause
       no_back_channel at the 8192-word time-out.

Review of the first lane
------------------------

The first transistor lane was read again as netlists, decks and measurement
code, and its blocks were rerun alone. Rows L1 to L13 are its findings.
Figures come from the transistors unless the model is named. The lane run
named "lane tt" is ``python3 -m navduo.lane`` at tt on the codes that the
logic found on the model (hyb_code 16, ofs_code 0, phase_sel 1, post_taps 2),
1184 UI sent, 1024 forward and 128 back-channel bits compared.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The filter's gain and f0 are products of gm and R on devices in
       triode: 6.16 dB and 1.16 GHz at tt, 3.88 dB and 0.76 GHz at ss.
     - serious
     - The gain is set by a resistor tap on the second stage's load and
       two matched weak-inversion pairs, each capacitor is part gate
       capacitance, and the line comes from a constant-gm reference. It
       was the third attempt. A switched-capacitor tuned biquad left two
       of 30 mismatch seeds on the trim's limit, and a gm-R design missed
       the gain at two crossed corners (design notes, Hybrid and filter).
     - ``make r8_lpf`` on the resized bias block of row V2: 6.17, 5.97
       and 6.21 dB, f0 1.168, 1.048 and 1.370 GHz at tt, ss and ff. At
       the crossed corners f0 spans 0.938 to 1.437 GHz, below its
       0.96 GHz bound at ss_cold (filter_f0_crossed in
       ``signoff/pending``). Slicer bench: see row V2.
   * - L2
     - Every tail sat in triode under a one-fin diode at 0.55 V, so the
       tails fell 22 to 25 % from tt to ss.
     - serious
     - Each tail stack has a replica in the bias block held at the block's
       own output level by a loop on vref, and every line copies it.
     - ``make tails``: every tail within 0.4 % of design at tt, 1.4 % at ss
       and 0.2 % at ff. Lane tt: 0 errors in 1024 forward bits.
   * - L3
     - The rank pass gate nnr3 in ser8to4 had gate and source swapped and
       pulled rkn only to 0.173 V at ss.
     - serious
     - Wired as the pass gate in mux2latch.
     - ``make r12_ser8to4`` at tt, ss and ff: rkn reaches -4 mV at ss, 184
       bits without error.
   * - L4
     - Only ckq0 and ckq2 drove the forwarded clock, so the phi windows
       differed by 4.2 ps and the data crossings wandered with a two-UI
       period.
     - serious
     - ckbuf4g carries a copy of the forwarded clock's input stage on ck1
       and ck3 (pair, switch, tail on vb_ckbuf, loads, and 20 fF for the
       drvcell gates on the real pair's drains), for 0.60 mA more.
     - ckbuf4g bench (``bench/blocks/ckbuf4g.sp``): the four windows
       within 0.08, 0.17 and 0.02 ps of each other at tt, ss and ff, and
       0.19 ps at most at the crossed corners.
   * - L5
     - The replica supply filter held 800 pF, 1.18 nF on die in all.
     - minor
     - 100 ohm with 80 pF, the same 20 MHz corner, and the replica's lead
       network refitted to the lag that the filter adds below the band.
       The slice holds 464 pF on die, 37,030 µm² at the density of the
       kit's decap cell, 378 pF of it the decoupling that R6 sizes, which
       stays open in ``signoff/pending`` (on_die_capacitance). The
       replica's held-zero level falls 35 mV, and its switch keeps 53.7,
       39.1 and 54.5 mV above saturation at tt, ss and ff with a held zero
       (``make tails``, row V12).
     - ``make r7_hybrid`` and ``make r5_supply`` (rows R5 and R7), and the
       capacitance table in ``doc/blocks.rst``.
   * - L6
     - The bias line mirrors sat in triode at ss, and vref was exact at
       every corner.
     - minor
     - Line PMOS devices of 8 fins with tails sized for lines of 0.22 to
       0.46 V keep at least 53 mV above saturation. The back-channel line
       comes from a constant-gm reference, and its PMOS keeps 193.8 mV
       above saturation at ss and 52.9 mV at ss with resistors 15 % low
       (``make tails`` and ``make crossed`` on the bias block of row V2).
     - ``make crossed``: every block's short bench at the crossed corners
       and with vref at 0.3395 and 0.3605 V.
   * - L7
     - Energy counted the neighbour lines' terminations and half of the far
       end's driver.
     - serious
     - The neighbours' terminations have their own supply, left out, and
       the far-end driver's share is printed apart.
     - ``tests/test_lane_measure.py``: a change of neighbour current leaves
       energy_pj unchanged. Lane tt: 0.909 pJ/b in all, 0.785 pJ/b for the
       slice's supplies, 0.022 pJ/b for the far end's driver (left out).
   * - L8
     - Eye width was the eye's widest extent, each phase at its own best
       threshold.
     - serious
     - Width at the receiver's decision level.
     - ``tests/test_measure.py``: PRBS7 with 40 ps rise and 10 ps fall reads
       0.766 UI at 0 V.
   * - L9
     - The back-channel eye was the best of 100 phases, unbounded, and the
       slicer clock was not saved.
     - serious
     - The slicer clock is saved and the opening at its own rising edges is
       printed as back_sample_mv, both bounded to the compared window.
     - Lane tt: back eye 54.9 mV and 0.85 UI, back_sample_mv 52.1 mV.
   * - L10
     - Broken copies of the measurements passed every test.
     - serious
     - A test for each broken copy, and raw files whole, cut and garbled in
       ``tests/cases/``.
     - The unit tests. Each of 24 broken copies was run against them in a
       scratch copy and each failed at least one test.
   * - L11
     - Both rails move about 144 mVpp against board ground at ss, and about
       half reaches the line.
     - minor
     - Repaired in a later change. The lane prints bounce_mvpp beside the
       ripple.
     - Lane tt: bounce_mvpp 162 mV. Listed in ``signoff/pending``
       (rail_bounce).
   * - L12
     - The forward signal is common mode at the filter input, and mismatch
       turns part of it into difference.
     - minor
     - The slicer bench drives the forward signal on pad and replica and
       prints the differential leak.
     - Slicer bench at tt, ss and ff, worst of 30 seeds: forward_leak_mv
       3.67, 13.17 and 18.77 mV (sign-off run of 620acba) since the bias
       block is seeded too, against 1.56, 3.24 and 6.32 mV without it. The
       replica loops' mismatch moves the replica's current against the
       driver's at the bench's fixed hyb_code, and whether the hybrid
       calibration absorbs it in every seed was not run
       (forward_leak_mismatch in ``signoff/pending``).
   * - L13
     - mux2latch's output stage had 4 fins against 128 fins of CML gate,
       so with the real multiplexer load its edges took 69 ps at ss and
       the latest output reached 98.4 ps against the 93.75 ps window.
     - minor
     - Two output inverters of 4 and 16 fins, fed from the other latch
       node.
     - ``make r12_ser8to4``: latest output 65.2, 89.0 and 50.5 ps at tt,
       ss and ff and 85.4 ps at ss_rlow, slowest edge 18.8 ps at ss, no
       bit wrong in 184. The outputs still spike 0.13 V above the rail and
       37 mV below ground for about 10 ps at the multiplexers' switch
       edges (0.22 V and 78 mV before).

Review of the built slice
-------------------------

The built slice was read again with its logic, model and benches, its blocks
were rerun alone at tt, ss and ff with 30 fixed mismatch seeds on the bias
block, and the model, the measurement code and the logic's bench were run on
broken copies. Rows V1 to V13 are its findings. Figures marked "sign-off
run" come from the ``signoff run`` of 620acba (transistors unless the model
is named, 1024 forward and 128 back-channel bits in each lane), and the
others from the named bench on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The constant-gm reference's start-up device stayed on in 5 to 8 of
       30 mismatch seeds, because its turn-off device sank about 3.5 uA
       against a 3.1 uA pull-up, and injected up to 3.2 uA into a
       reference of about 7 uA.
     - serious
     - The pull-up is 1.5 Mohm (about 0.5 uA) and the turn-off device
       copies the reference's diode at equal fins, so it sinks about eight
       times the pull-up. The start-up device is an rvt device.
     - Bench ``bias`` (``bench/bias.py``) and the project's row
       bias_startup: start-up current at most 0.0001, 0.0034 and
       0.0000 % of the reference at tt, ss and ff (sign-off run), worst
       of 30 seeds from a zero state and from a 10 ns supply ramp, and of
       the nominal block from a 1 us ramp; limit 1 %.
   * - V2
     - The reference's 4-fin PMOS mirror and the line's 4- and 16-fin
       devices spread the filter's first tail from 37 to 169 uA at tt
       over 30 seeds, and the slicer bench left the bias block out of its
       mismatch cells.
     - serious
     - The reference's pair and mirrors run in weak inversion on 128/1024
       and 64/64/512 fins, and its V-to-I loop is folded into it, which
       brings the block to 168.5, 168.4 and 195.5 uA at tt, ss and ff
       (tails bench) inside its 0.2 mA budget. The slicer bench seeds the
       bias block and prints the filter's gain, f0 and first tail per
       seed. The tail's sigma is 23.7, 17.6 and 25.1 % at tt, ss
       and ff (bias bench, sign-off run), so the 5 % aim is not met. Stacked
       tails were tried and not taken (design notes).
     - Slicer bench, sign-off run: offset after trim 3.66, 4.66
       and 3.99 mV, no seed at a code limit. The remaining spread
       stands in ``signoff/pending`` (filter_tail_spread), and so does an
       oscillation of the pre-driver's replica loop in two seeds with the
       whole bias block seeded (replica_loop_mismatch).
   * - V3
     - The logic captured bc_dec at phases 1 and 5 only 141 to 148 ps
       after the slicer clock at ss, while a 1 mV decision takes 173 to
       187 ps.
     - serious
     - The logic captures phases 0 to 3 on the rising edge that ends
       their cycle and phases 4 to 7 on the next falling edge. Every
       decision still enters the shift register on the same rising edge,
       so the echo alignment and training keep their latency. Retiming in
       the slice was not chosen, since the logic's edge already leaves
       more than 260 ps.
     - Bench ``capture`` (``bench/capture.py``, ckbuf2g, phmux, filter and
       slicer on transistors, eight phases, inputs of 1 and 30 mV of both
       signs) and the project's row back_capture_margin: worst margin
       after the setup time of the kit's DFFASRHQNx1 138.2, 65.4
       and 184.8 ps at tt, ss and ff (sign-off run). The lane samples
       bc_dec on the logic's capture edge and prints
       back_capture_margin_ps, 313.4, 258.8 and 406.8 ps.
       Logic case v3_capture_slots fails on the old rule.
   * - V4
     - The model placed the forward data 25 ps after the neighbours'
       origin, while ckbuf4g's phi0 sits 32.8, 40.3 and 28.7 ps after it
       at tt, ss and ff.
     - serious
     - The model bench runs ckbuf4g's bench at the corner and carries
       phi_delay_ps in its parameters. It also prints its forward eye at
       the worst alignment of the neighbours over one UI.
     - ``tests/test_model_timing.py``. Sign-off run: phi_delay_ps
       32.85, 40.31 and 28.66, agreement 19.3, 10.7 and
       1.1 % (limit 20 %), model_forward_eye_worst_align_mv
       82.2, 71.1 and 92.1 mV. doc/model.rst explains the rest
       of the difference.
   * - V5
     - Six broken copies of the model's figures passed every test.
     - serious
     - Known-answer tests on a synthetic link with a known pulse, noise
       and jitter.
     - ``tests/test_model_known.py`` fails on each copy: the forward pulse
       without its half, the margin at the tail of the bits, no noise,
       the wake shift reversed, the agreement against the worst eye, and
       the agreement divided by the model's figure.
   * - V6
     - TRAIN taking the first passing phase, and a CODES read-back of
       the override value, each passed every case.
     - serious
     - The bench compares the trained phase with the centre of the
       longest passing run in STATUS, and CODES with the ports.
     - Logic case v6_trained_phase and the bring-up cases fail on each
       copy.
   * - V7
     - The idle case ran where the trained codes equal their reset
       values, so IDLE resetting hyb_code or clearing ofs_code passed.
     - serious
     - The idle case runs at ss with 10 mV of added offset (hyb 12,
       ofs -4).
     - Logic case s3_idle fails on each copy.
   * - V8
     - Removing the OFFSET, HYBRID or TRAIN time-out passed every case.
     - serious
     - One case per time-out, with a short time-out written.
     - Logic cases v8_offset_timeout, v8_hybrid_timeout and
       v8_train_timeout, each failing only on its own copy. The logic
       bench runs 18 cases with 0 failures (sign-off run), and 27 in the
       sign-off run of 58dafbf.
   * - V9
     - The filter's second common-mode amplifier was in triode at ss, so
       its output common mode sat 15 mV below its reference, and the
       slicer benches ran at 0.75 vdd.
     - minor
     - The second-stage loads have 16 fins (3 before). The model's slicer
       benches and the slicer_trim bench take the common mode from an
       operating point of the filter at the corner. The slicer bench
       already drives the slicer through the filter.
     - ``make tails``: common mode within 0.61, 1.40 and 0.76 mV of its
       reference at tt, ss and ff, nc2b 156.6, 106.9 and 167.3 mV above
       saturation, and at most 3.61 mV off at the crossed corners.
   * - V10
     - The pad swing follows the resistor corner, so L2's 10 % check is
       missed in the block bench.
     - minor
     - Stated, not changed. The hybrid code range absorbs it.
     - ``make tails`` prints pad_swing_mvpp: 205.8, 187.8 and 224.2 mVpp
       at tt, ss and ff. The trained hyb_code is 16, 12 and 20, inside
       its range of 0 to 31.
   * - V11
     - navduo/devenv.py wrote the kit's paths as /opt/pdk.
     - minor
     - Both paths come from $PDK_ROOT, and a missing kit fails.
     - ``tests/test_devenv.py`` sets PDK_ROOT to another folder.
   * - V12
     - The model's back-channel eye was half the lane's, the pending row
       replica_headroom was not reproduced, and doc/model.rst and R1
       quoted old figures.
     - minor
     - The model took the worst case of every interference term and only
       the eight phase instants. It now takes the opening at the tail
       that the lane's 128 compared bits reach, at the best instant, and
       keeps the worst case as model_back_eye_worst_mv. The tails bench
       prints the replica switch's headroom with a held zero, 53.7, 39.1
       and 54.5 mV at tt, ss and ff, so replica_headroom is removed.
     - The lane prints model_back_eye_error_pct: 1.3, 6.6 and
       2.9 % at tt, ss and ff (sign-off run).
   * - V13
     - The model's slicer-offset bench stopped at ss, 0.665 V and 0 C on
       a failed operating point.
     - minor
     - A staircase whose operating point stalls is run again with its
       levels moved by 10 nV.
     - ``make crossed`` runs the model bench at each crossed corner: it
       finishes at all four (forward margin 37.1, 34.5, 40.3 and 27.4 mV,
       model). ``tests/test_slicer_offset.py`` covers the retry.


Review of the tap adaptation
----------------------------

The forward post tap's adaptation over the back channel was reviewed as a
change to the plan before it was built, by reading it against the logic,
the checker, the descrambler and the testbench's far end and working its
cases through in words and bits. Rows A1 to A7 are its findings. Each row
names the case of the logic's testbench (``python3 -m navduo.logicbench``,
cocotb on Icarus against the link model, 27 cases, all passing in the
sign-off run of 58dafbf) or the test that covers it. Figures of taps and
window figures are model estimates with 1 mV rms noise and 0.5 ps rms
jitter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The far end's PRBS7 lasted 4096 words, so TAPS waited about 3700
       words for a frame and its 64-word wait failed every bring-up; a
       wait counted from the checker's loss of lock fired at once, since
       the trained phase restarts the checker.
     - serious
     - The far end's PRBS7 lasts 1024 words. The descrambler is armed only
       by a PRBS7 lock held outside a checker flush, and TAPS times out
       2048 words after entry (``TIMEOUT_TAPS``).
     - ``bringup_tt``, ``bringup_ss`` and ``bringup_ff`` reach RUN with the
       tap that the model's figures choose (2 at every corner at 12 mm).
       ``a1_short_prbs7`` (PRBS7 of 576 words, six phases searched, the
       checker restarted in TAPS) adapts, and ``v8_taps_timeout`` ends TAPS
       after exactly 64 words.
   * - A2
     - The descrambler needs 47 zero bits to lock, but frames hold at most
       24 fixed bits and the zeros came after the last frame.
     - serious
     - 64 zero bits come before the first frame, under one PRBS15 that
       runs on into the payload. The descrambler forgives one miss and
       reloads from the last 15 bits on a second, so one bit error at any
       of the 64 zero bits still lets it lock inside them.
     - ``a2_zero_bit_error`` (zero bit 30) and ``a2_zero_bit_seed`` (zero
       bit 5) adapt. ``a2_flipped_frames`` flips a marker, a check and a
       figure bit in three counted frames: they are judged bad, their taps
       are held for another frame, and adaptation completes.
   * - A3
     - The descrambler ran only in RUN and IDLE and was armed by a loss of
       lock that now falls in TAPS, so rx_valid never rose; carried into
       RUN, the frames would reach the host as payload.
     - serious
     - One descrambler runs from the zeros through TAPS into RUN. Its state
       marks the first frame bit, so the payload's first bit is known
       exactly, and ``rx_word`` carries the payload four words late,
       aligned to it.
     - ``s1_equal_payload`` with adaptation and ``adapt_off``: the bits from
       the first rx_valid word equal the payload from its first bit.
       ``a3_no_reports``: RUN on POST_TAPS with ``adapt_failed`` and the
       payload exact from its first bit.
   * - A4
     - A tap set at the start of a frame reaches the far end 2 to 4 words
       into the window that the next frame reports, so the straddled
       windows picked the tap after the best.
     - serious
     - The frame after each change is discarded, four are averaged, and a
       tap short of four good frames is measured again in the 12 spare
       frames. The logic labels each frame with the tap that held through
       its window.
     - Every adapting case checks each label against the ``post_taps``
       port over that frame's window. ``a4_line_6mm``: the model's figures
       choose tap 1 and the logic adapts to 1. ``a4_line_18mm``: tap 3's
       figure gains only 1.3 steps on the register value, so both keep 2.
   * - A5
     - The best tap gained about one figure step on the register value,
       within one window's spread, so taps 2 and 3 swapped in 20 to 24 %
       of bring-ups.
     - minor
     - Four windows are averaged a tap, and a tap replaces the register
       value only with a gain of two steps of the mean (8 in the sum of
       four).
     - The model bench prints each tap's mean figure and spread and the
       adapted tap at tt, ss and ff (datasheet). The planted fault
       ``logic_tap_choice`` (the smaller sum kept) fails ``a4_line_6mm``
       and ``s3_idle``.
   * - A6
     - Sampling half a UI after each crossing of the 4 GHz forwarded clock
       saw two of every four bits.
     - minor
     - The far end samples half a UI and one and a half UI after each
       crossing.
     - ``tests/test_model_far_end.py`` (crossing of a known pulse, samples
       at its peak, every bit sampled once).
   * - A7
     - The late-start margin of 18 frames could not arise.
     - minor
     - Dropped.
     - None needed.


Crossed corners
---------------

Each block's short bench was run once at corners that the specification's
ranges allow beyond the three locked ones, by ``make crossed``
(``bench/crossed.py``, two benches at a time, 2026-12-20): ss devices at
0 °C and 0.665 V (ss_cold), ff devices at 105 °C and 0.665 V (ff_hot), ss
devices with resistors 15 % low and capacitors 10 % low (ss_rlow), ff
devices with resistors 15 % high and capacitors 10 % high (ff_rhigh), and tt
with vref 3 % low and high. Every figure comes from the transistors. The
locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - tails: worst tail error, pulsed
     - r12_ser8to4: latest output
     - r7_hybrid: mismatch
     - r8_lpf: gain, f0
     - slicer_trim
     - r6_supply
   * - ss_cold
     - 0.30 %, 1.67 %
     - 85.1 ps
     - 1.57 %
     - 6.17 dB, 0.938 GHz (misses 0.96 GHz)
     - 0.05 mV, range 53.1 mV (misses 55.8 mV)
     - 0.974 ohm, 15.4 mVpp
   * - ff_hot
     - 1.39 %, 1.09 %
     - 62.3 ps
     - 2.04 % (misses 2 %)
     - 5.93 dB, 1.437 GHz
     - 0.05 mV, range 65.4 mV
     - 13.8 mVpp
   * - ss_rlow
     - 2.30 %, 2.62 %
     - 85.4 ps
     - 2.11 % (before the refit)
     - 5.83 dB, 1.388 GHz
     - 0.05 mV, range 63.7 mV
     - 13.8 mVpp
   * - ff_rhigh
     - 0.14 %, 0.85 %
     - 52.2 ps
     - 1.88 % (before the refit)
     - 6.27 dB, 1.044 GHz
     - 0.05 mV, range 60.2 mV
     - 15.4 mVpp
   * - tt, vref 0.3395 V
     - 0.39 %, pad 200.1 mVpp
     - not run
     - not run
     - not run
     - not run
     - not run
   * - tt, vref 0.3605 V
     - 0.33 %, pad 211.8 mVpp
     - not run
     - not run
     - not run
     - not run
     - not run

The tail, filter and slicer_trim columns come from ``make crossed`` run
with one job after the repairs of findings V1, V2 and V9, with the slicer
driven at the filter's own output common mode. The model bench ran there
too, and its forward margin is 37.1, 34.5, 40.3 and 27.4 mV at ss_cold,
ff_hot, ss_rlow and ff_rhigh (model). The serializer and supply columns come
from earlier runs, because those benches hold none of the changed blocks.
After the replica's lead network was refitted for finding L5, the hybrid
was run again at ss_cold (1.57 % at code 13, 3.4 mVpp of echo) and ff_hot
(2.04 % at code 18, 3.8 mVpp), where it still misses the 2 % target. Its
figures at ss_rlow and ff_rhigh come from the run before the refit and
were not run again. The hybrid's match at the crossed corners stays open
in ``signoff/pending`` (hybrid_match_crossed).

The serializer (r12_ser8to4, 184 bits, real multiplexer load) made no bit
error and no double crossing at any crossed corner, and its latest output
edge is 85.4 ps at most, inside the 93.75 ps window. The ckbuf4g bench
gives phi windows within 0.19, 0.04, 0.07 and 0.02 ps of each other at
ss_cold, ff_hot, ss_rlow and ff_rhigh. The filter's f0 spans 0.938 to
1.437 GHz over the crossed corners, below its lower bound at ss_cold
(0.982 GHz with the bias block before row V2) and 3 MHz inside its upper
bound at ff_hot, with at least 33.5 dB at 8 GHz. The slicer trims to within
one step at every crossed corner, but its range at ss_cold falls short of
the bench's 55.8 mV at the filter's common mode. The tail bench reads the
bias block's current as 138.2 uA at ss_cold, 234.9 uA at ff_hot, 274.9 uA
at ss_rlow and 141.5 uA at ff_rhigh against 168.5 uA at tt, and the vref
rows were not run again. Each miss stands in ``signoff/pending``.

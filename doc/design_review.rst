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
       navduo.logicbench``: with 30 mV of added offset the far end talks
       after 8192 words, RUN is reached and the trimmed threshold lies
       0.68 mV from mid-eye (model, tt).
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
     - ``make r5_supply``: 0.93 mVpp at the filter input, worst of 100 MHz to 1 GHz, at tt (0.79 at ss, 1.28 at ff); limit 2 mVpp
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
     - ``make r7_hybrid``: 1.21 % worst mismatch from 50 MHz to 1 GHz at code 15, and 2.35 mVpp of echo at the pad over 4096 UI after 128 UI of settling, at tt. At ss and ff the best codes are 11 and 19 with 2.04 % and 2.14 %, which miss the 2 % target (1024 UI echo runs gave 3.28 and 3.32 mVpp)
   * - R8
     - RC spread moved the filter poles, and the attenuation at 8 GHz fell
       below 30 dB at ff.
     - minor
     - Biquad with Q near 0.7, at least 28 dB at 8 GHz at every corner.
     - ``make r8_lpf``: gain 6.16 dB, f0 1.245 GHz, Q about 0.67 and 36.6 dB below DC gain at 8 GHz at tt; 42.9 dB at ss and 30.8 dB at ff. The ss gain is 3.91 dB against 6 dB nominal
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

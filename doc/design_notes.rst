Design notes
============

Each note is a failure met while designing, with its cause and the fix that
was made. Figures come from the transistors at the corner named.

Clock buffers
-------------

- Padding ckbuf2g with ideal capacitors up to the planned 10 fF on ck4 left
  2.8 ps of skew at ss, because cscale and the gate capacitance move apart
  over corners. The padding was removed.
- Dummy gates built as MOS capacitors made ngspice report a singular matrix
  during gmin stepping. Dummy inverters with their own output nets replaced
  them.
- The planned clock loads did not match the serializer, which presents
  about 0.5 fF on every phase pin. A ckbuf2g padded for the planned loads
  would have been 6 ps skewed in the slice. The output stages are now sized
  for about 1 fF on every pin, and the bench loads ckbuf2g with the real
  serializer and phase selector.
- Each phi pulse drives about 8 fF (two 64-fin tail switches), not the
  planned 3 fF. With 8-fin output stages the pulse widened to 66.6 ps and
  consecutive pulses overlapped by 4.1 ps. The last stages are now 10 and 24
  fins and the nor2 8 and 4 fins.
- ck_dig came out 5 ps late into its 5 fF load with the phase chain's first
  stage. It has its own chain of 2, 4 and 16 fins.

Serializer
----------

- The first clock delay line of four stages gave 67 to 77 ps from clock to
  output at tt, beyond the 62 ps target. Two stages were removed.
- Deriving ckn one inverter ahead of ckp skewed the two clock legs and
  spread the output delay over 55 to 65 ps by edge polarity. ckn now passes
  an always-on transmission gate matched to the ckp inverter, which leaves a
  5 ps spread.
- With rvt devices in the delay line the ss delay reached 92.7 ps against
  the 93.75 ps limit of the window. The first two stages are lvt, giving
  88.1 ps at ss.

CML multiplexer and pre-driver
------------------------------

- An nmos_lvt tail with its drain at 0.14 to 0.22 V carries 16 to 20 uA per
  fin instead of the bias line's 25 uA, so the first multiplexer drew
  0.79 mA. The tails were raised to 62 fins (multiplexer) and 96 fins
  (pre-driver).
- nmos_lvt data and switch devices dropped too much voltage in triode, and
  the multiplexer's tail node fell to 0.14 V with 0.29 V of swing. They are
  nmos_slvt devices of 72 and 64 fins under 360 ohm loads.
- An nmos_slvt pre-driver pair leaked about 80 uA through its off side at
  105 C, which cut the ss swing below 0.3 V. The pair is nmos_lvt of 160
  fins with 180 ohm loads.
- The tails' gate-drain capacitance kicked the bias line by 40 mV at every
  pulse edge. The bias block decouples each line with 500 fF.

Driver, bias and forwarded clock
--------------------------------

- A drvcell tail at the bias line's mirror ratio gave 15 to 20 % too little
  current, because its drain sits at 0.2 to 0.25 V against the line's
  0.54 V. The tail has 6 fins per 125 uA, with a wider lvt pair and a large
  slvt tail switch.
- An slvt pair leaked 1 to 2 % of the current to its off side with a 0.3 V
  gate swing. The pairs are lvt.
- With series PMOS enable switches and the reference drain at 0.35 V, the
  line mirrors fell into triode at ss and the lines came out 3 to 20 % low.
  The mirrors are gate-switched, and a resistor lifts the reference drain to
  about 0.56 V.
- A 12.5 uA reference and a 4 uA OTA put the bias block at its 0.2 mA
  budget. The reference runs at 6.25 uA and the OTA at 3 uA (185 uA in all).
- 500 fF on each bias line made a line take 15 to 20 ns to wake. 200 fF
  wakes it in 8 ns and still holds the tail kicks below 1 mV.
- A NAND and NOR thermometer decoder left floating stack nodes at post_taps
  6 and 7, and the operating point failed at ff. The decoder is built from
  transmission-gate multiplexers, so every node is driven for every code.
- The forwarded clock's CML buffer swung only 260 mV at ss from a starved
  tail. It has a 48-fin pair, a 40-fin tail and 520 ohm loads (358 mV at
  ss).

Slicer
------

- The first cut read 0 for both signs of a 2 mV input, because its NAND SR
  latch loaded the two latch nodes unequally. An inverter on each latch
  output now drives a NOR SR latch.
- The trim's sign bit alone moved the threshold by 1.1 mV at magnitude 0,
  because NAND pull-ups held the switch gates and the integration nodes
  coupled into them unequally. Every switch gate is driven by an inverter.
- One 0.5 fF trim step moved the threshold by 17.8 mV on integration nodes
  of only 2 fF. Each node carries 6.3 fF of base capacitance.
- The wire capacitance on each trim node broke the binary weights, so each
  trim capacitor is its weight less 0.15 fF.
- Floating disabled trim nodes made the operating point singular. A one-fin
  PMOS holds each unused trim node at vdd.
- At ss and code 31 one integration node precharged only to 0.629 V, and
  decisions near the threshold toggled with the previous decision. The
  precharge devices grew from 4 to 12 fins.

Hybrid and filter
-----------------

- Resistor-loaded filter stages cannot reach a gain of 2 each on 0.7 V,
  because gm/Id times the load drop is about 1.8. They use PMOS current
  source loads with common-mode feedback.
- Tying the PMOS load gates to the resistive centre tap put the output
  common mode at vdd less one Vsg, about 0.3 V. Each stage has a
  common-mode error amplifier against a 0.75 vdd divider.
- One common-mode loop shared by both stages left the first stage 80 mV low
  at ss. Each stage has its own loop.
- The two-pole filter gave only 27.8 dB below its DC gain at 8 GHz at ff.
  An input pole near 5 GHz (1.5 kohm and 15 fF) brings it to 30.8 dB.
- The first lead network was fitted for 25 fF of filter input capacitance
  and matched the pad to 3.1 %. The filter presents about 15.6 fF, and the
  refitted network matches to 1.21 % at tt.
- A flat compensated pad path matched worse (2.3 %) than a fitted RC in
  the pad path (5.02 kohm parallel to 84.7 fF), which was kept.

Channel, package and supply
---------------------------

- Coupling capacitors added on top of each line's capacitance made the data
  line about 47 ohm with 5.24 dB of loss. The coupling is now taken out of
  the capacitance to ground, so every line keeps its self capacitance.
- A causal skin branch adds internal inductance (about 90 pH/mm at 8 GHz).
  With the external inductance left at Z0 times the delay, the line ran at
  7.2 ps/mm. The external inductance is set so that the total series
  inductance at 8 GHz is Z0 times the delay. Below 8 GHz the line is
  slower and of higher impedance (62.6 - 16j ohm at 1 GHz), which the
  hybrid's fit follows.
- With 10 ps edges the ladder's pulse differed from the FFT of S21 by
  4.1 % of its peak, from the phase error of 24 sections at 30 GHz. The test
  pulse has 15 ps edges (1.75 %).
- A 0.25 ohm damping resistance left a 1.64 ohm impedance peak at 243 MHz.
  A sweep over corners chose 660 ps over the capacitance (2.2 ohm at 300 pF).
- The lane at tt showed 26.2 mVpp on vdd_drv, above the 25 mVpp limit, most
  of it above 4 GHz through the decap's damping resistance. No passive split
  of 300 pF adds a low-resistance path and keeps the supply impedance below
  1 ohm: 5 % left bare cut the ripple by 7 to 9 mVpp but raised the peak to
  1.04 ohm at ss and ff, because the package inductance rings against an
  undamped capacitance in all three slices. The decap grew to 324 pF (54 pF
  on vdd_dig), of which 2 % sits behind 0.4 ohm and the rest behind
  2.125 ohm. The review bench then gives 14.5, 15.4 and 13.8 mVpp at tt, ss
  and ff, with the impedance peak at 0.94, 0.97 and 0.98 ohm.

Lane
----

- The first transistor lane at tt took 2.8 s of CPU per forward bit with the
  default solver and a 1 ps step limit. ngspice's KLU solver and a 2 ps
  step limit halve it, and the waveforms moved by at most 3 mV on edges.
- The far end's current driver started at its first bit's level in the
  operating point, so the 32 ns ac coupling of the hybrid settled on a rail
  of the back channel and the slicer saw levels of 0 and -80 mV. The far end
  now idles at mid level until the lane starts, as it does when silent.
- The far end's current driver steered its current into the line for a one,
  so a one pulled pad_dq low and the slicer read every bit inverted (63
  errors of 128 and an eye of -85 mV at tt). The far end now steers away
  from the line for a one, as the slice does.
- The first lane ran with phase_sel at 4, where the back-channel eye at tt
  is only 8.6 mV high. Its centre lies 112 ps after phase 0, so phase_sel is
  1 (52 mV there in the same run).
- The back-channel eye at ss is 25.3 mV against the 30 mV limit, with the
  lane at ss using the codes found at tt. Attempt 1 ran the same lane at ss
  with the hybrid code that r7_hybrid picks at ss (11 instead of 15) and
  gave 30.9 mV and 0.85 UI with no error in 128 bits, so most of the loss is
  the echo left by an uncalibrated hybrid. The rest is the filter's gain,
  3.9 dB at ss against 6 dB. The row stays open until the logic's hybrid
  calibration sets the code at each corner.

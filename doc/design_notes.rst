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

- Finding L4. ckq0 and ckq2 drive the forwarded clock's input pair (two
  48-fin slvt gates on a 0.56 mA tail) while ckq1 and ckq3 carried only
  wire, so ck1 and ck3 rose early and ended phi0 and phi2 early. The
  ckbuf4g bench (``bench/blocks/ckbuf4g.sp``) gave windows of 59.5 and
  63.6 ps at tt with a 3.9 ps gap after phi0 and phi2, and a spread of
  4.15, 5.81 and 2.98 ps at tt, ss and ff. ckbuf4g now carries a copy of
  the fwdclk input stage on ck1 and ck3 (pair, always-on switch, tail on
  vb_ckbuf, 640 ohm loads). With only wire on the dummy's drains it was
  heavier than the real pair, whose drains carry 384 fins of drvcell
  gate, and the spread was 0.68, 0.79 and 0.54 ps the other way. 20 fF on
  each dummy drain stands for that load: the spread is 0.08, 0.17 and
  0.02 ps at tt, ss and ff and at most 0.19 ps at the crossed corners,
  with every window 63.6 to 65.0 ps and about 1.9 ps of overlap between
  neighbours. The dummy's tail costs 0.60 mA, so ckbuf4g draws 0.777,
  0.667 and 0.923 mA at tt, ss and ff against its 1.0 mA budget. A dummy
  without tail current was not tried.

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

- Finding L13. Each mux2latch output was a 4-fin inverter against 128 fins
  of mux4cml data gate, so r12_ser8to4 (184 bits) gave 68.8 ps edges, a
  latest output of 98.4 ps against the 93.75 ps window and 9 double
  crossings at ss, and 96.5 ps at ss with resistors 15 % low. Each output
  is now two inverters of 4 and 16 fins, fed from the other latch node so
  that the polarity holds and the latch nodes keep their 8-fin load. The
  latest output is 65.2, 89.0 and 50.5 ps at tt, ss and ff and 85.4 ps at
  ss_rlow, the slowest edge 18.8 ps at ss, with no error and no double
  crossing in 184 bits. The outputs still spike about 10 ps wide to 0.79 V
  and -37 mV on the 0.665 V rail at ss, at the pulse-switch edges of the
  CML multiplexers, which couple back through the data gates (0.88 V and
  -78 mV before). ser8to4 draws 0.068 mA at tt, 0.012 mA more.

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
- The trim's sign ran against the logic's offset search. With the sign bit
  clear the trim capacitors loaded intp, so a positive code raised the
  threshold by 2.0 mV a step at tt and lowered the decisions, while the logic
  steps the code down on a majority of ones. In the mismatch bench the search
  walked to code -31 on both seeds tried at tt and stopped 58 and 63 mV from
  balance. The sign bit now steers the capacitors to intn for a positive
  code, which raises the decisions.
- The mismatch bench changed the test input 100 ps before the slicer edge,
  while the filter was still settling on the previous step, and the
  thresholds it bracketed moved by up to 0.9 mV with that timing. Holding
  each level for three cycles on the five seeds that moved most put their
  thresholds within 0.02 mV of the brackets of a search that changes 175 ps
  before the edge, and up to 0.49 mV outside the old brackets. The search
  changes 75 ps after the clock falls now.
- With a largest time step of 6 ps ngspice gave up on six of eight
  searches at tt, each while the latch flipped after a decision near the
  threshold, and a run never recovered from that first rejected step. At
  4 ps it still gives up on about one seed in seven at tt and one in three
  at ff. The bench keeps 4 ps and retries at 3.5 ps, where most of those
  pass, before 2 ps.
- A lumped pad load in the forward run (the back termination, the pad and
  56 ohm to the far end's supply) moved the offsets of seeds 1 and 2 by
  less than 0.05 mV, but the echo at the filter input by up to 18 mV of
  37 mVpp and the leak by 0.6 mVpp, because the replica's lead network is
  fitted to the ladder. The forward run uses the ladder's uncoupled line
  instead, which keeps the common mode at the filter input within 0.46 mV.
- The trim bench walked from its linear guess as if the threshold rose with
  the code. After the sign swap it falls, so the walk ran away from the
  best code and the step and range came out negative. The walk follows the
  measured sign, and the step and range are printed as magnitudes beside
  trim_sign.

- With the planted trim-weight fault at ss, one decision of seed 8 with the
  forward signal on fell 5.5 mV beyond the threshold found with it off, and
  the mismatch bench stopped without a figure. Such a decision shows that the
  threshold moved past its level at that edge. The bench counts these
  decisions (forward_decisions_against) and raises the seed's offset to the
  distance between the zero-input level and that level.
- The bias block's transistors took about 45 % of every transient of the
  mismatch bench while they only held static lines. The transients now hold
  vb_bc with a source at the block's open-circuit voltage behind the
  resistance and capacitance fitted to the block's own line impedance at the
  corner (6.91 kohm and 201 fF at tt), and the bench fails if one pole misses
  the impedance by more than 2 %. The operating points still include the
  block. Offsets with the forward signal off moved by at most 0.002 mV.
- The forward run waited 540 ps for its first slicer edge and ran three
  cycles. Two cycles from 290 ps with reltol 2e-3 moved the offsets by at
  most 0.32 mV at tt and 0.44 mV at ss (seed-to-seed spread 1.6 mV rms).
  With the stand-in this took the bench from 14.3 to 6.1 CPU s per seed at
  tt and from 14.2 to 7.8 at ss, measured side by side on the filter of the
  previous change. In the shorter window seeds 9 and 16 at ss each place one
  decision against the forward-off threshold, which bounds their offsets at
  2.50 and 2.53 mV.
- A search step larger than 4 ps was tried again with the stand-in. At tt,
  2 of 10 searches gave up at 5 ps and 5 of 10 at 6 ps, so the search keeps
  4 ps, then 3.5 ps, then 2 ps.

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
  An input pole near 7 GHz (1.5 kohm and 15 fF) brings it to 30.8 dB.
- The first lead network was fitted for 25 fF of filter input capacitance
  and matched the pad to 3.1 %. The filter presents about 15.6 fF, and the
  refitted network matches to 1.21 % at tt.
- A flat compensated pad path matched worse (2.3 %) than a fitted RC in
  the pad path (5.02 kohm parallel to 84.7 fF), which was kept.
- Finding L1, first attempt: a gm-C biquad whose every tail sits on one line
  set by a transconductance loop, in which a 6-fin replica pair with 25 mV
  between its gates must deliver the charge that a 4.55 fF capacitor takes
  every cycle of a 2 GHz phase, so that f0 follows the clock and a ratio of
  capacitors. Alone on its clock (r8_lpf, transistors) it gave 6.25, 5.50
  and 6.31 dB, f0 1.19, 1.25 and 1.21 GHz and 36.9, 37.5 and 35.5 dB at
  8 GHz at tt, ss and ff, and met the three figures at the four crossed
  corners and with vref at 3 % either side. In the ss lane (transistors,
  codes 12, +0, 2, 2 from the logic, the tuning loop started from its
  settled voltages, 1024 forward and 128 back-channel bits) the back-channel
  eye opened to 51.6 mV, against 31.1 mV with the committed filter, with no
  error in either direction. It did not land, for two
  reasons. In the slicer bench at tt (30 seeds) the offset code started
  anywhere from -27 to +31 and two seeds ended on the trim's limit, with
  76 mV left, because the PMOS loads of the first integrator run at low
  current density with a gm several times that of the damping pair, so their
  mismatch reaches the output magnified. And the replica pair's own offset
  is comparable with its 25 mV reference: one sigma (17.3 mV) on one of its
  devices moved f0 at tt from 1.19 GHz to 0.76 GHz, or to 3.40 GHz with the
  other sign (r8_lpf). The model bench on the attempt's block figures gave a
  back-channel eye of 46.4, 35.5 and 27.2 mV at tt, ss and ff, against
  39.2, 20.3 and 31.9 mV with the committed filter in the same model, so the
  ss eye gained and the ff eye lost, where 23 to 26 mVpp of forward echo
  reach the filter. Integrating on gate capacitance instead, with gm
  following 1/R, would hold f0 within about 4 % at ss and ff but move it
  +41 % and -29 % at the crossed corners that set the resistors against the
  devices (estimated from measured capacitance per fin). The next attempt
  needs a reference of a few hundred millivolts across a degenerated pair
  and loads that carry less gm than the pairs they serve.
- Finding L1, second attempt: each stage load is a resistor to vdd that
  carries half the current beside a PMOS driven by a five-transistor
  common-mode amplifier against 0.66 vdd, so each PMOS has well under its
  pair's gm (1.13 against 2.05 mS in the first stage). The loop gain is near
  2, so the DC gain is mostly the ratio of the first pair to the feedback
  pair (29 against 10 fins). Each capacitor is split 40/60 between a
  capacitor and nmos_lvt gate capacitance, which moves against cscale over
  the corners, and vb_bc comes from a constant-gm reference (a 32- and
  256-fin slvt pair and an 11 kohm resistor) into a 4-fin diode. With the
  bias block, r8_lpf (transistors) gave 6.47, 5.26 and 6.85 dB, f0 1.22,
  1.07 and 1.37 GHz, 37.0, 40.6 and 33.7 dB at 8 GHz and 0.73, 0.72 and
  0.86 mA at tt, ss and ff, and the slicer bench (30 seeds) 4.48, 5.65 and
  4.90 mV with no seed on the trim's limit. The gain still missed at two
  crossed corners, 4.01 dB at ss with resistors 15 % low and 7.46 dB at ff
  with resistors 15 % high (make crossed). More line current does not
  help at ss (25 to 34 uA moved the gain from 5.37 to 5.22 dB). In the
  lanes (transistors, on the logic's codes, 1024 forward and 128
  back-channel bits each) it opened the back-channel eye to 63.0, 52.3 and
  60.4 mV at tt, ss and ff, against 54.9, 31.1 and 56.6 mV with the filter
  before it, with no error in either direction and 0.911 pJ/b at tt.
  r7_hybrid at ss matched to 2.02 % (code 11). The filter before it,
  measured the same way with the bench's ideal 25 uA line, gave 7.06 dB and
  1.62 GHz at ff as well as its misses at ss.
- Finding L1, third attempt. The second attempt's gain was (gm1/gmf)
  L/(1+L) with a loop gain L near 2 that followed gm R. At ss with
  resistors 15 % low the tail current rose only 24 % for 26 % less
  resistance, and gm/Id of the input pair fell 13 % at the higher density,
  so gm1 rose 8 % and L fell from 1.79 to 1.25. The devices' output
  conductance took a smaller share of the load there, not a larger one.
  The gain is now set by a resistor tap and a matched pair. The second
  stage's load is tapped at 0.45 of the output swing, and the feedback pair
  takes its gates from the tap. The input and feedback pairs have 126 fins
  each on equal tails, so both run in weak inversion and their gm stay
  within 2 % of each other at every corner, and a loop gain of 7 to 16
  leaves 0.87 to 0.94 of the ratio 1/0.45. The feedback pair is rvt to stay
  saturated at the tap voltage, and the input pair is lvt so that the
  forward common mode leaves it saturated. The capacitors keep the 40/60
  split with gate capacitance, with the first time constant about ten
  times the second. The common-mode amplifier pairs have 12 fins, because
  a 3-fin pair's offset moved the first stage's common mode 82 mV at ss on
  one mismatch seed and turned the forward common mode into a 9 mVpp
  difference. r8_lpf (transistors) gives 6.18, 5.92 and 6.19 dB, f0 1.181,
  1.053 and 1.347 GHz, 38.1, 41.4 and 34.6 dB at 8 GHz and 0.30, 0.32 and
  0.35 mA at tt, ss and ff, and 5.80 to 6.25 dB with f0 0.990 to 1.409 GHz
  at the four crossed corners (make crossed), so f0 keeps only 2 to 3 % to
  its limits at ss_cold and ss_rlow. The slicer bench (30 seeds) reads
  3.81, 4.15 and 3.97 mV with no seed on the trim's limit. The gain at a
  40 mV input is 0.97 of its small-signal value, and a step overshoots 13 %
  at tt and 18 % at ff with resistors 15 % high. This filter is the one in
  the slice.
- The third filter's 126-fin lvt input pair adds about 2.3 fF to the input
  capacitance that the hybrid's lead network was fitted to (18.9 against
  16.6 fF per side at tt and 17.8 against 15.3 fF at ff at 105 C, from an
  ac run of each filter alone driven at 0.5 V common mode, transistors).
  The hybrid's best match moved from 2.16 % at ss at 0 C and 2.17 % at ff
  with resistors 15 % high to 2.46 % at ff at 105 C and 2.11 % at ss with
  resistors 15 % low (make crossed), from 2.04 and 2.14 % to 1.82 and
  2.24 % at ss and ff, and from 1.21 to 1.23 % at tt (r7_hybrid). Refitting
  the lead network to the new load, or taking the 2.3 fF out of the input
  pole's capacitor, was not tried yet.

- Finding L5. The replica's quiet supply was 10 ohm with 800 pF. At
  100 ohm with 80 pF (the same 20 MHz corner, its 50 mV drop blocked by the
  ac coupling) and the lead network unchanged, r7_hybrid gave 6.92, 6.18
  and 7.59 % at tt, ss and ff, worst at 50 MHz, because vdd_rep still has
  37 ohm there and the half of the replica load returned to it adds a lag
  (pole 24.8 MHz, zero 29.6 MHz) just below the band. The second attempt
  refitted the replica's lead network by a minimax over the three corners
  on the ac data of the first (rs1 194 ohm, rs2 14 kohm with 440 fF, a
  26 MHz zero that cancels the pole). r7_hybrid gives 0.79, 1.58 and
  1.63 % at codes 16, 12 and 19 (1.23, 1.82 and 2.24 % before), so the
  2.3 fF of filter input capacitance noted above no longer puts ff over
  2 %. A refit of the pad path as well promised 1.06, 1.46 and 1.46 % in
  the fit and was not simulated. r5_supply rises to 1.14, 0.96 and
  1.49 mVpp (limit 2), worst at 100 MHz. The slice holds 465 pF on die
  instead of 1185 pF (table in ``doc/blocks.rst``).
- The replica's held-zero level falls 35 mV with the 100 ohm filter, so on
  the tail bench's operating point with the real hybrid the replica's
  rep-side switch keeps 10.5 mV above saturation at tt and sits 3.6 mV in
  triode at ss while a zero is held. The replica's current moves 0.7 % at
  most. Halving the drop (50 ohm with 160 pF) was not tried.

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

- The lane's CPU time was measured on 320-UI lanes at tt with ngspice's
  accounting and a profile: device evaluation takes 88 % (BSIM-CMG itself
  about 78 % of the whole), KLU 7 % and truncation 3 %. The channel ladder
  is 1650 of 4813 equations and can cost no more than about 10 %. Each
  block costs in proportion to its 1212 devices (ser8to4 29 %, driver and
  replica 28 %, slicer 10 %, bias 10 %). The step is set by truncation and
  by the sources' breakpoints (76.6 per ns, 41.5 of them from the
  neighbours' PWL currents), not by the 2 ps limit: the mean step is
  1.45 ps with 3.84 Newton iterations per point, and a 3 ps limit took the
  same points with 63 % more rejected. A full tt lane (1184 UI sent, 1024
  bits compared) took 3141 CPU s, or 2.65 CPU s per UI sent. The
  neighbours' line and supply currents are now B sources of the same
  points in time, which set no breakpoints, and the same full lane took
  2790 CPU s, or 2.36 CPU s per UI sent (11 % less). Its figures moved by
  0.27 mV of forward eye, 0.003 mV of back-channel eye, 0.058 mVpp of
  ripple, 1.2 mVpp of bounce and 0.00002 pJ/b, with no error in either
  direction. Three 320-UI lanes that differ only in the neighbours' seeds
  span 5.0 mV of forward eye, 6.6 mV of back-channel eye, 1.95 mVpp of
  ripple, 16.6 mVpp of bounce and 0.0014 pJ/b, so every change lies
  within the spread that the data alone gives. Against the spread between
  runs at a 2 ps and a 1.5 or 3 ps step limit (0.02 mVpp of ripple) the
  ripple's change is three times larger, because the supply spikes'
  corners are no longer time points. The lines alone as B sources saved
  only 0.3 % of the points. A reltol of 2e-3 saved 10 % more iterations
  and was not taken. CPU seconds were read on a loaded host that spread
  them by about 9 %.

- With every wire load doubled (make wireload, 1024 forward and 128
  back-channel bits at each corner) the logic found the same codes and no
  binding row was missed. The forward eye moved by +5.0, +0.2 and -1.6 mV at
  tt, ss and ff and the model's margin by -0.14 mV at most. One group of
  block benches doubled at a time, the driver cost the most forward margin
  (0.14 mV at tt) and the hybrid's networks the most back-channel eye
  (2.4 mV at tt), figures in ``doc/wire_loads.rst``.

Logic
-----

- Icarus 13 rejects a conditional operator between two constants of the
  sequencer's state enum ("This assignment requires an explicit cast"),
  while slang accepts it. Those transitions are written as if and else.
- The dither test first read a continuous assignment that was itself fed
  from the sequencer's always_comb block. Verilator reported it as circular
  combinational logic (UNOPTFLAT), and the reversal is now computed inside
  the block.
- Icarus prints "constant selects in always_* processes are not fully
  supported" for every bit select read in an always_comb block. The block
  is then sensitive to the whole vector, which changes nothing in the
  results, so the messages are left in the compile log.

Logic layout
------------

Figures in this section come from the logic's OpenROAD flow on the asap7
platform (``flow/``), timed with the kit's slow library (SS, 0.63 V,
100 °C) unless a fast one is named.

- The first synthesis missed setup on the 2 ns word clock by 2.1 ns at the
  slow library. The echo correlator's shift of its 128-bit history, the bit
  counts of the four windows, the sequencer's accumulator, its step
  decision, the calibration's mean and the code update formed one path of
  about 4 ns. The window counts are now registered with the history, both
  outcomes of a step and the means that follow them are computed from
  registers, TRAIN flags a missed decision instead of adding a count, and a
  step is decided from the registered sum in one more word, so OFFSET steps
  every 19 words and HYBRID every 67. ``ERRORS`` counts a word late, which
  takes the checker's bit-serial loop off its 16-bit adder.
- ``d2g`` launched on the rising edge of ``clk_2g`` reached its port 254 ps
  after the edge, while the serializer's rank takes it on ck2g[4] at 250 ps.
  The clock tree took 100 ps and the kit's only flip-flop with an
  asynchronous reset (DFFASRHQNx1) 98 ps from clock to output. ``d2g`` is now
  launched on the falling edge before its 2 GHz cycle from a byte picked on
  the rising edge before that, and the next word passes to the 2 GHz side
  on the edge that coincides with the word edge, a multicycle path of four
  2 GHz cycles in the SDC. The bits that reach the rank are the same, in
  the same cycles, which a comparison of the old and new logic in Icarus
  over 400 cycles of PRBS31 showed once the word boundary is found. The
  lane's ``d2g`` sources still change 65 ps after phase 0, not before it as
  the routed logic does. The rank samples the same bits in both cases, and
  the lane was not rerun with the logic's launch time.
- The first falling-edge launch took each byte through a 4:1 select behind
  ``byte_index`` within the half cycle and missed by 40 ps after placement,
  so the byte is now picked a cycle ahead into ``byte_next``. The word's
  path from ``tx_word`` into the 2 GHz side missed by 90 ps until the SDC
  gave it its multicycle of four cycles.
- The descrambler's and the checker's four bit-serial steps a word each
  incremented a binary counter, four adders in a row, which missed by
  54 ps. Both counters (the descrambler's step count and the checker's
  position in its 32-bit block) are now one-hot shift registers. Random
  stimulus over 400,000 words gave the same outputs as the binary versions
  in Icarus.

- The flow takes about 43 CPU minutes, 32 of them in the detailed router,
  and runs twice in CI (its bench and the planted derate slip), which takes
  CI past what two cores can finish in 120 minutes. The router's first pass
  took 11.4 CPU minutes at 40 % utilisation and 0.40 placement density and
  11.2 at 25 % and 0.30, so a looser floorplan does not help. Area mapping
  in ABC and synchronous resets both gave more cells after synthesis than
  the default mapping of the same logic (5160 against about 4920, and 5503
  against 5175), and neither was routed. The router's time is left
  as it is, and the pending list carries the two-core estimate.

Lane measurements
-----------------

- The energy counted the far-end terminations of both neighbour lines,
  which returned to the same quiet supply as the data line, and the half of
  the far end's back-channel current that passes the data line's
  termination. The neighbours' far ends now have their own supply, which no
  figure reads (3.91 mA or 0.171 pJ/b in the 1184-UI lane at tt). The far
  end's half is printed as energy_farend_driver_pj and left out of
  energy_pj. It is taken as half because the far end's hybrid assumes that
  split. A fit of the termination current against the driver current and
  the forward bits, over the 128 back-channel bits of that run, gave 0.56,
  so about 0.003 pJ/b of the driver stays in energy_pj. The same lane reads
  0.945 pJ/b, where the old sum read 1.138 pJ/b.
- The eye width was the longest run of phases with a positive opening, each
  at its own best threshold, which is the widest extent of the eye. PRBS7 of
  ±50 mV with 40 ps rises and 10 ps falls read 0.81 UI where the eye at 0 V
  is 0.76 UI wide. The width is now taken at one threshold: the mean of the
  samples for the forward eye and 0 V differential for the back channel.
  The tt lane's forward eye is 0.66 UI wide at its threshold, where the old
  width read 0.70 UI.
- The back-channel eye was the best of a continuous phase grid and ran past
  the compared window, while the slicer samples only on its own clock. The
  lane now saves the slicer clock and prints back_sample_mv, the opening at
  its rising edges, beside the eye. Both are bounded to the forward
  channel's compared window. At tt with phase_sel 1 the opening at the
  slicer's edges is 52.6 mV against an eye of 53.8 mV.
- Back-channel errors were counted at the latency with the fewest errors,
  so an inverted slicer output read about half its bits wrong. The latency
  now comes from the slicer input at the same edges, and the decisions are
  compared at that latency alone.
- The raw reader accepted a file that ended inside a plot's header and
  skipped header lines without a colon, so the binary data of an aborted run
  could pass as an empty plot. Both now fail.
- The measurement tests let broken copies of the code pass. The tests were
  rewritten so that each of these copies fails at least one of them: height
  as twice the smaller of the two worsts, errors forgiven as the smaller of e
  and n − e, ripple or energy without v(vss), ripple over the whole run,
  energy over part of a word, back width doubled, height as its absolute
  value, the back eye taken single-ended, the old width, the neighbours'
  terminations on the quiet supply, the far end's driver counted, the
  back-channel opening at the falling edges, the back grid unbounded, and
  word bits or codes reversed on their pins.

Tail bias
---------

Figures in this section come from the transistors, from ``make tails`` and
``bench/review/r12_ser8to4.py`` at the corner named, and from
``python3 bench/crossed.py`` at the crossed corners.

- The rank clock's pass gate in ser8to4 (nnr3) had its gate and source
  swapped, so only the PMOS pulled rkn low and it stopped at 0.173 V at ss.
  It is wired as the pass gate in mux2latch, and rkn now reaches -4 mV at ss
  (r12_ser8to4, 184 bits without error).
- Every tail sat in triode and was mirrored from a one-fin diode at a drain
  voltage of about 0.55 V, so the tails fell 22 to 25 % from tt to ss where
  the line current fell 16 %. The hand corrections of the tail sizes (62
  fins, 96 fins, 20 % over the mirror ratio) only held at tt. Each tail stack
  now has a replica in the bias block at 1/n of its current: pair, switch and
  tail at the block's own fin densities, with the pair drain held at the
  block's low output level by a scaled load. A loop holds the load tap at
  vdd less 0.2 V times vref/0.35 V, so the replica carries the design
  current, and every line copies the master diode of its loop through a
  matched PMOS. There are three loops: mux4cml and the forwarded clock's
  buffer (one stack), predrv, and drvcell. The tails are now within 0.4 % of
  design at tt, 1.4 % at ss and 0.2 % at ff in the operating point, and
  within 2.3 % at the crossed corners and with vref 3 % high or low. Pulse
  switched over 32 UI, they are within 2.3 %, 3.3 % and 1.5 %. The pad swing
  is 207.3 mVpp at tt and 188.5 mVpp at ss, 9.1 % lower, because the far
  end's 50 ohm does not follow the die's resistors.
- The swing reference is a branch of 40 kohm from vdd through a pass device
  and 70 kohm to vss, whose amplifier holds the lower end at vref. With an
  NMOS pass device the amplifier's output sat 50 to 140 mV from its diode
  and the reference was up to 5.4 mV off. A PMOS pass device of 24 fins in
  weak inversion with rvt load diodes keeps the amplifier balanced, and the
  reference is within 0.8 mV at every corner with vref at plus and minus
  3 %.
- A one-stage loop amplifier left 5.6 mV at the load tap at ss, 2.5 % of the
  current, because the line PMOS current doubles from tt to ss while the
  amplifier's load current is fixed. The amplifier has a second stage, and
  both stages take their current from one bias diode, so the first stage
  stays balanced and the error is under 1 mV.
- The two-stage loops oscillated: the lines ran between 0.26 and 0.54 V in
  a bias transient at tt, because the Miller zero lay in the right half
  plane below the crossover. A 100 kohm nulling resistor then put a
  left-half-plane zero at 10 MHz that held the loop gain flat at 16 dB up to
  the gigahertz poles, and the loops still rang at ff. The second stage now
  runs at four times the first stage's current with a 10 kohm nulling
  resistor and 200 fF. An ac analysis of the bias block alone, with each
  loop broken at its master PMOS gate, gives phase margins above 90 degrees
  with crossovers of 4.5 to 120 MHz at tt, ss, ff and the four crossed
  process corners.
- At 1 mA the multiplexer could not carry its current at ss with resistors
  15 % low: its pair and switch dropped 0.32 V of the 0.36 V below the low
  output, the tail kept 28 mV, the loop railed and the tail came out 11 %
  low. The multiplexer runs at 0.75 mA with 480 ohm loads, the same 0.36 V
  swing, and the forwarded clock's buffer uses the same stack at the same
  current. The pre-driver tail grew to 320 fins for the same corner, where
  160 fins put its line at 0.59 V and its line PMOS in triode.
- The line PMOS had 4 fins and ran at 17 uA on the multiplexer line at ss,
  below its saturation voltage. With 8 fins and tails wide enough for lines
  of 0.22 to 0.46 V, every forward line PMOS keeps at least 53 mV above its
  saturation voltage at every corner, crossed corners included.
- One-fin lvt line diodes at the lower line voltages carried only 1 to 2 uA,
  and the multiplexer line took over 50 ns to wake into 200 fF. The
  multiplexer lines have two-fin slvt diodes, the pre-driver line a one-fin
  slvt diode, and the forward lines 100 fF. Each tail reaches 2 % of its
  current 8.5 to 10.5 ns after its group is enabled at tt and 9.4 to 12.8 ns
  at ss.
- The serializer bench loaded each output with 3 fF, while the two
  multiplexers present 2 x 64 fins of slvt gate and kick it at every pulse
  edge. With the multiplexers, their pulse generator and their bias in the
  bench, the slowest output edge (10 to 90 %) at ss is 69 ps against 45 ps
  with 3 fF, the delay reaches 98.4 ps against the 93.75 ps window, and the
  kicks reach 0.88 V and -0.08 V, so 9 edges cross mid-rail more than once.
  No bit of 184 is wrong. The previous multiplexer with 72-fin pairs gives
  97.4 ps in the same bench. The fix belongs to the 4-fin output stage of
  mux2latch, which must be sized for this load, and is not made yet.
- The back-channel line was a one-fin lvt diode at 25 uA from the V-to-I
  loop, and its 16-fin slvt PMOS ran 52 mV inside triode at ss and 98 mV at
  ss with resistors 15 % low, so the line was 2.9 % low at ss. The line now
  comes from a constant-gm reference into a 4-fin diode, and its PMOS is an
  lvt device near weak inversion. The tail bench (transistors) gives 25.0,
  26.5 and 28.9 uA at tt, ss and ff with the PMOS 230, 132 and 287 mV above
  saturation, and 34.4 uA with 89 mV at ss with resistors 15 % low
  (make crossed). The bias block draws 190, 186 and 219 uA at tt, ss and
  ff, against 185 uA at tt before, so it stays inside its 0.2 mA budget at
  tt and ss and exceeds it by 19 uA at ff, where every vref/R line runs
  18 % high by design.
- The tail bench loaded vb_bc with one device whose fins were counted by
  hand from the filter's tails, and the count went stale when the filter
  changed (35 fins against 126 in the second filter). The bench now
  instantiates the filter itself on the line, and the tt figures did not
  move.

Block benches
-------------

- ngspice skips every ``.meas`` line in batch mode when it writes a raw
  file, so the first tail deck printed no current. Decks whose figures are
  ``.meas`` results run without a raw file, or interactive through
  ``navduo.blockrun`` when the script also needs the waveforms.
- The filter's bench (r8_lpf) loaded it with a 4-fin pair in place of the
  slicer's 16-fin input pair. With the slicer itself, f0 moves from 1.181
  to 1.176 GHz and the rejection at 8 GHz from 38.1 to 38.2 dB at tt. The
  hybrid, echo and supply-ripple decks load the filter with the slicer as
  well.
- The long-run bench drove the pad and replica with ideal currents of 4 and
  1 mA. With the real driver and replica, their pre-drivers held at the
  crossing level, every figure moved by about 2 % (one level 38.18 to
  37.33 mV, zero after the run -15.93 to -15.64 mV at tt).
- The tail bench loaded the replica with 100 ohm and 37.5 fF. With the
  hybrid at code 16, pad_swing_mvpp moves from 207.30 to 205.51 at tt and
  every tail current stays the same to the printed digits.
- The slicer's mismatch bench held vb_bc with a fitted voltage, resistor
  and capacitor. Biased from the bias block, its offsets move by at most
  0.02 mV on any seed (3.808 mV at tt, 4.155 mV at ss), and it takes 48 %
  more CPU (6 min 55 s at tt against 4 min 42 s).
- The supply network's deck took the decap cell from the corner's netlist
  in place of its own include, and the model bench did not list decap
  among its cells, so under signoff every model run failed on an unknown
  subcircuit while the runs through ``navduo.devenv``, which lays out
  every cell, passed. The model bench lists decap now.
- The trim bench now shares the model's offset deck, which drives the
  clock through 200 ohm and 1 fF instead of two inverters and uses gear.
  trim_step_mv moves from 2.002 to 2.011 and trim_range_mv from 62.00 to
  62.30 at tt.

Statistical model
-----------------

- A vector fit of the four-port channel to 100 GHz with common poles grew
  without bound above its band (\|S21\| of 90 at 100 GHz from 16 complex
  poles), and the pulse from its poles rang at the line's delay. The fit
  runs from 1 MHz to 40 GHz and every model transfer is zero above 40 GHz.
  The fitted pulse then lies within 1.6 % of its peak from an FFT of S21 to
  100 GHz, nearly all of it from the band limit.
- The slicer's offset staircase stalled ngspice ("timestep too small" at the
  clock node) at a 5 ps step, first with a CMOS inverter as the clock
  driver and then with a resistive source alone. Every bench source that
  drives a gate now carries 1 fF of output capacitance, and a transient
  that still stalls is run again at a shorter step (2 ps and then 1 ps for
  the slicer, 2 ps for the bias settling, 0.5 ps for the driver). At ff the
  slicer's runs at 5 ps stall every time.
- The bias settling run stalled at the enable edges with steps of 20 to
  50 ps under gear and trap alike, and with the reference driven stiffly.
  It runs at 10 ps.
- A DC operating point of the slicer with its clock high put the
  integration nodes at 33 mV and the input pair in triode, so the
  input-referred noise read 360 nV/rtHz. The noise bias point is a clock
  level at which the tail holds the integration nodes at 0.85 of the
  supply, which gives 8.5 nV/rtHz at tt.


Model against the lane
----------------------

- The model's forward eye read 105.8 mV at tt with ``post_taps`` 0 against
  70.3 mV in the tt lane of the blocks of commit 96d9d27 (1024 compared
  bits), 50 % apart. Both rails of that lane moved 160 mVpp against board
  ground while their difference moved 17 mVpp, and the bounce reached the
  far end through the 50 ohm back termination and the pad capacitor. With
  the share computed from the lane's own rails taken out, the lane's eye
  opened to 87.8 mV, and with FEXT and the back channel's leak taken out
  as well, to 98.2 mV. The model had no bounce at all and left FEXT and the
  leak out of its compared height. The supply network of
  ``navduo.model.supply`` now gives the bounce, and every interference term
  enters the height.
- The bounce comes mostly from line currents returning through the shared
  package's 200 pH. On ``vss`` the supply network gives 9.1 and 9.4 mV rms
  from the two neighbours' lines, 7.8 mV from the slice's data and 4.0 mV
  from its forwarded clock, against 0.6 mV from each neighbour's supply
  current. Return bumps of the slice's own, or a back termination and pad
  referenced to the far end's ground, would lower it where the forward eye
  needs it.
- The model's compared height was the worst case over every cursor, which
  a run of 1024 bits does not come near: at tt the worst case of the same
  distributions lies 21 to 25 mV below the opening that 1024 bits reach. The
  compared height is now that opening.
- The model sampled the back channel's leak at one position of a forward
  bit in the 2 GHz cycle. Its cursors sum to 3.7 to 6.3 mV depending on the
  position, so the eye is now the mixture of all eight positions.
- The driver's pulses came from one isolated bit on each multiplexer. In a
  PRBS the multiplexers' switched tails make a bit's current depend on its
  neighbours, and the far-end pulse fitted from the lane peaked 8 % below
  the model's. The driver bench now sends independent PRBS15 on the main
  and the post multiplexer and fits the pulses by least squares, which
  lowers the peak by 2.3 %. Driving the phases from ``ckbuf4g`` with the
  forwarded clock's load, or the data through the serializer's output
  inverters, moved the average pulse by less than 0.7 %.
- After these changes the model stays 17.8 % (``post_taps`` 0) and 21.4 %
  (``post_taps`` 2) above the two tt lanes of commit 96d9d27, and 19.5 %
  above the tt lane of commit 51dbddf (71.8 mV against 85.8 mV),
  against the 20 % of the agreement row. The lane's rails sit 15 mV closer
  together than the benches' supply (1.5 % of the pulse), the chain of
  current, pad network and fitted line peaks 2.6 % above the ladder's own
  far end in the driver bench, and the lane samples on forwarded-clock
  crossings that move 2.3 ps rms with the same bounce. None of these is in
  the model yet.
- The matched phi windows of finding L4 opened the ss lane's forward eye
  from 80.9 to 86.2 mV (signoff run of 5ccf239, 1024 bits), while the
  model, whose driver bench drives ideal phases, stays at 70.3 mV. The
  model's agreement at ss moved from 13.0 to 18.4 %, against the 20 % of
  its row, with the model below the lane. At tt and ff the model lies 12.8
  and 5.9 % above the lane.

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
  This V-to-I reference (i = vref/rlow) and its drain resistor were later
  removed, and the constant-gm reference took over its last load, the loop
  amplifiers' bias (Tail bias).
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

- Finding V9. The model's slicer benches (offset and trim, noise, clock
  delay) and the trim bench drove the slicer at 0.75 of vdd or at 0.5 V,
  about 60 mV above the common mode that the filter holds. Each of them now
  first runs an operating point of the back-channel line and the filter at
  the hybrid's common mode, loaded by the slicer in reset
  (``bench/blocks/lpf_cm.sp``), and drives the slicer at the mean of the two
  filter outputs, which the model keeps as ``slicer_input_cm_v``. At the
  lower common mode the slicer integrates longer and its trim step shrinks.
  The table gives the committed parameters of 3adcb06 and then the model
  bench through ``navduo.devenv`` on the new cells (transistors, no
  mismatch). The clock delay at ff moved with other cells as well.

  ======================  ============  ============  ============
  Before, now             tt            ss            ff
  ======================  ============  ============  ============
  input common mode (mV)  525, 462.9    499, 437.7    551, 486.1
  trim step (mV)          2.298, 2.110  2.423, 2.277  2.340, 2.152
  integration time (ps)   50.4, 59.2    72.6, 85.5    36.0, 42.0
  noise (mV rms)          0.844, 0.779  0.981, 0.906  0.809, 0.749
  clock delay (ps)        59.1, 59.1    76.3, 76.3    47.9, 49.9
  ======================  ============  ============  ============

- Finding V13. At ss process, 0.665 V and 0 °C (ss_cold) the model's offset
  bench stopped, because the transient's operating point of the staircase at
  code +24 failed on the clock node with "timestep too small", which no
  shorter step can cure. The same staircase moved by 10 nV converges. Every
  staircase of the model's offset bench and of the trim bench now runs
  through ``blocks.run_staircase``, which tries the deck's maximum steps in
  turn and then repeats them with every level moved by +10 nV and then
  -10 nV, far below the 0.1 mV step. A failure of another kind raises at
  once, and a stall on the last attempt fails the bench. With the slicer at
  0.75 of vdd the failure reproduced at ss_cold and the first nudged attempt
  converged (thresholds 48.9, -0.5 and -49.4 mV at codes -24, 0 and +24).
  At the filter's common mode that staircase no longer stalls.
  ``bench/crossed.py`` now runs the model bench at the four crossed process
  corners, and it ran to its end at each of them. The vref corners are not
  run, because vref does not reach the model's benches.
- The trim range misses at ss_cold. At the filter's common mode there
  (442.8 mV) the input pair has less overdrive, the trim step falls to
  1.713 mV and the range to 53.1 mV, below the crossed bench's 55.8 mV
  (90 % of 62 mV), in ``python3 bench/crossed.py --jobs 1`` (transistors).
  The trimmed offset is still 0.05 mV. The other crossed corners give 60.2
  to 65.4 mV. The trim was not resized.
- Findings V2 and L12 in the slicer bench. ``bench/slicer_mc.py`` now seeds
  the bias block together with the hybrid, filter and slicer. The bias
  block draws from a stream of its own, so every other device keeps the
  draw it had before. Each seed also runs the filter alone on its bias
  block at the hybrid's common mode (``bench/blocks/slicer_mc_filter.sp``),
  whose operating point gives the first tail and the output common mode and
  whose ac sweep gives the gain and f0. Over 30 seeds (``signoff sim
  signoff/navduo.toml slicer``, transistors):

  ======================================  ==============  ==============  ==============
  Figure                                  tt              ss              ff
  ======================================  ==============  ==============  ==============
  offset_trimmed_mv (limit 10)            3.658           4.655           3.987
  forward_decisions_against               0               8               0
  forward_leak_mv, worst seed (mVpp)      3.67            13.17           18.77
  filter gain (dB)                        4.25 to 8.60    4.54 to 7.66    4.26 to 8.85
  f0 (GHz)                                0.692 to 1.717  0.730 to 1.389  0.778 to 2.049
  first tail (uA)                         44.7 to 141.4   56.5 to 131.6   51.9 to 175.7
  output common mode (mV)                 421.9 to 553.0  397.5 to 472.8  445.0 to 590.4
  CPU (min)                               10.5            8.8             10.3
  ======================================  ==============  ==============  ==============

  No seed ends on a code limit. With the bias block nominal the offsets were
  3.87, 4.03 and 4.16 mV and the leak 1.56, 3.24 and 6.32 mVpp. The leak
  grew in the seeds whose filter lies far from nominal, because it is
  measured against the nominal circuit's run (13.2 mVpp at ss in seed 16,
  with a first tail of 131.6 uA and f0 of 1.39 GHz). At ff the fastest
  seed's f0 reaches 2.05 GHz, so the 8 GHz rejection of the high-tail
  seeds is not known to hold. The CPU minutes were taken one seed at a
  time on a loaded machine. About 1.8 of them a corner are the 31 filter
  runs, and the rest of the rise from about 5 minutes was not explained.

Hybrid and filter
-----------------

- Resistor-loaded filter stages cannot reach a gain of 2 each on 0.7 V,
  because gm/Id times the load drop is about 1.8. They use PMOS current
  source loads with common-mode feedback.
- Tying the PMOS load gates to the resistive centre tap put the output
  common mode at vdd less one Vsg, about 0.3 V. Each stage has a
  common-mode error amplifier against a divider, first at 0.75 vdd and
  since the second attempt of finding L1 at 0.66 vdd.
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
  worst-case back-channel eye of 46.4, 35.5 and 27.2 mV at tt, ss and ff,
  against 39.2, 20.3 and 31.9 mV with the committed filter in the same
  model, so the ss eye gained and the ff eye lost, where 23 to 26 mVpp of
  forward echo reach the filter. Integrating on gate capacitance instead,
  with gm following 1/R, would hold f0 within about 4 % at ss and ff but
  move it +41 % and -29 % at the crossed corners that set the resistors
  against the devices (estimated from measured capacitance per fin). The
  next attempt needs a reference of a few hundred millivolts across a
  degenerated pair and loads that carry less gm than the pairs they serve.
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
  1.49 mVpp (limit 2), worst at 100 MHz. The slice then held 465 pF on die
  instead of 1185 pF (table in ``doc/blocks.rst``).
- The replica's held-zero level falls 35 mV with the 100 ohm filter, so on
  the tail bench's operating point with the real hybrid the replica's
  rep-side switch keeps 10.5 mV above saturation at tt and sits 3.6 mV in
  triode at ss while a zero is held. The replica's current moves 0.7 % at
  most. Halving the drop (50 ohm with 160 pF) was not tried. The tails
  bench's later operating point with every segment at zero did not
  reproduce the triode (below).

- Finding V9. The second stage's PMOS loads (nl2a and nl2b) had 3 fins. At
  ss the resistors are 15 % high and carry less, so each load must supply
  about 17 uA against 8 uA at tt, and x2 had to fall to 278 mV. That left
  nc2b of the second common-mode amplifier 70 mV across it against a VDSAT
  of 93 mV, and the output common mode sat 15.2 mV below its reference.
  The loads now have 16 fins and x2 sits near 420 mV at ss. The pair and
  the first stage are unchanged, so the input capacitance that the
  hybrid's match depends on stays the same. The error of the output common
  mode against its reference, in an operating point of the filter alone on
  the previous bias block (transistors, input at the hybrid's common mode),
  was:

  =========  =====  =====  =====  =======  ======  =======  ========
  nl2 fins   tt     ss     ff     ss_cold  ff_hot  ss_rlow  ff_rhigh
  =========  =====  =====  =====  =======  ======  =======  ========
  3          -3.5   -15.2  -2.3   -0.4     -19.7   -16.0    -2.9
  8          -0.8   -4.3   -0.1   +0.9     -5.6    -4.2     -0.7
  16         +0.6   -1.3   +1.1   +1.8     -2.0    -1.0     +0.6
  =========  =====  =====  =====  =======  ======  =======  ========

  The residual follows the difference between x2 and da2, since 20 nm
  devices limit the amplifier's gain, and 16 fins were chosen over 12 for
  margin. nc2b keeps at least 91 mV above saturation at every corner of the
  sweep. The tails bench now prints the common-mode error and nc2b's
  headroom with the real hybrid at code 16, and ``make tails`` gives 0.61,
  1.40 and 0.76 mV of error and 156.6, 106.9 and 167.3 mV of headroom at
  tt, ss and ff. On the previous bias block the resize moved f0 by less
  than 0.5 % (r8_lpf).
- With the new bias block and 16-fin loads, r8_lpf (transistors) gives 6.17,
  5.97 and 6.21 dB, f0 1.168, 1.048 and 1.370 GHz, 38.3, 41.5 and 34.3 dB
  at 8 GHz and 0.300, 0.318 and 0.363 mA at tt, ss and ff. f0 moved by
  -0.4, +0.6 and +2.3 % against the previous bias block.
- f0 misses at ss_cold. ``python3 bench/crossed.py --jobs 1`` (transistors)
  gives 0.938 GHz there against the lower bound of 0.96 GHz, and 1.044 to
  1.437 GHz at the other crossed corners, the highest at ff_hot against the
  upper bound of 1.44 GHz. On the previous bias block the same corner gives
  0.984 GHz with 3-fin loads and 0.982 GHz with 16-fin loads, and on the new
  one 0.940 GHz with 3-fin loads, so the drop follows the bias block, which
  gives the filter 0.207 mA there against 0.220 mA. It is not fixed.
- Finding V10. The pad swing follows the resistor corner, because the
  driver's current is vref over an on-die resistor while the far end's
  50 ohm and the channel do not scale. The tails bench (8 cycles of a 2-UI
  pattern) gives 205.8, 187.8 and 224.2 mVpp at tt, ss and ff, 8.7 % low at
  ss and 8.9 % high at ff. The replica's swing follows its own on-die load,
  so the hybrid code absorbs the spread. One code moves the replica load's
  conductance by about 2.7 % of its value at code 16, and codes 0 to 31 span
  +43 % to -40 %. The trained codes 16, 12 and 20 leave 11 codes towards ff
  and 12 towards ss.
- The replica's switch headroom was checked in a third operating point of
  the tails bench with every segment at zero, the real hybrid at code 16
  and the 100 ohm replica supply filter. The rep-side switch keeps 53.7,
  39.1 and 54.5 mV above saturation at tt, ss and ff, and 69.3, 22.6, 53.9
  and 49.4 mV at ss_cold, ff_hot, ss_rlow and ff_rhigh, so the 3.6 mV of
  triode noted above was not reproduced.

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

- Finding V3. The logic captured ``bc_dec`` on the rising edge of
  ``clk_2g`` for phases 2 to 5 and on the falling edge for 6, 7, 0 and 1,
  which at ss left 138.3 and 144.0 ps from the slicer clock to the capture
  edge at phases 1 and 5, while the slicer takes 135 to 178 ps there to a
  valid decision. Phases 0 to 3 are now captured on the rising edge that
  ends their cycle and phases 4 to 7 on the falling edge half a cycle later
  (``rtl/navduo_fast.sv``), at least 5 UI after the slicer clock. The
  capture mux is selected by ``phase_sel[2]`` and the flip-flop that
  delayed phases 0 and 1 is gone, so no path grew (``navduo_fast`` alone
  synthesizes to 114 cells against 124 in Yosys). Every decision still
  enters the shift register at the same word edge, so ``ECHO_LAG``, the
  correlator's window and training are unchanged, and the three bring-ups
  trained the same codes. The
  capture bench (``bench/capture.py``, transistors, eight phases, 1 and
  30 mV of each sign) gives the margin from a valid ``bc_dec`` to the
  capture edge less the flop's setup from the kit's Liberty:

  ===================================  ========  ========  ========
  Figure                               tt        ss        ff
  ===================================  ========  ========  ========
  worst margin, phase 7, 1 mV          137.6 ps  65.4 ps   184.8 ps
  setup time at the worst              22.4 ps   35.6 ps   7.1 ps
  old rule, phase 1, 1 mV              +12.5 ps  -59.7 ps  +59.7 ps
  old rule, phase 5, 1 mV              +17.6 ps  -53.2 ps  +63.9 ps
  ===================================  ========  ========  ========

  The row ``back_capture_margin`` holds the margin above 0, and
  ``signoff sim signoff/navduo.toml capture --corner tt`` gave 138.2 ps.
  The margin is taken at the ``ck2g_dig`` port. The path inside the logic
  (two levels of BUFx8, about 85 to 95 ps of insertion delay at the slow
  library) is timed by the flow against the SDC's input delay.
- The new case ``v6_trained_phase`` first failed with a pass mask of
  01110010 where 01111010 was set up. The testbench computes a word's
  decisions before the word edge that starts it but took the phase from
  the port, so a new phase reached its decisions one word after it reached
  the slicer, and the last noisy decisions fell after the checker's
  two-word flush. The testbench's noise now follows the sequencer's next
  phase. The link model had the same one-word lag. At tt its decisions at
  phase 5 lie at the edge of its eye (5 of 1560 wrong with the forward
  channel off), and with the lag phase 5 always failed, so training took
  phase 1 and the trained phase depended on the bench's own lag. The link
  model now takes the sequencer's next phase as well, while the hybrid and
  offset codes still come from the ports. In a trial that fed the model
  all of the sequencer's next codes, the tt bring-up passed all eight
  phases and trained phase 3, and the ss bring-up trained ofs +0 instead
  of +1. The lanes of the sign-off run of 620acba were trained with the
  next phase and the ported hybrid and offset codes. Whether training
  should see the edge of the eye differently is open.

- Tap adaptation, the frame receiver. The first frame receiver computed
  the first frame's marker distance in its own always_comb block from the
  next frame register, which the main block both wrote and read back. In
  Icarus the two blocks woke each other on every intermediate assignment,
  and the simulation ran at about 2 words a second from the far end's
  zeros on. The distance is now computed inside the main block.
- In Icarus a cast expression in a port connection
  (``.active(state_t'(state) == ST_TAPS)``) read as 0 in the instance, so
  TAPS never armed and every bring-up ran into its time-out. The
  condition is now a named signal. A port of ``navduo_taps`` named
  ``taps`` beside a localparam ``TAPS`` could not be read from cocotb's
  hierarchy, and both were renamed.
- The descrambler as first built for the zeros (a fresh 15-bit load after
  any miss and 32 checked predictions) locked only when a bit error fell
  in the first 3 to 6 or the last 11 to 14 of the 64 zero bits, in a
  bit-level Python model of the checker and descrambler run with one error
  at each zero bit and each word alignment. Forgiving one miss alone left
  bits 17 to 20 uncovered with 32 checked predictions. With the reload from
  the last 15 bits and 28 checked predictions every position locked
  inside the zeros in the model, and in the logic at the testbench's
  alignment, where a flipped zero bit at each of the 64 positions was run
  once in Icarus (an ideal slicer, the far end's frames from a table of
  figures); none of these runs is kept as a test. The PRBS15 from its
  all-ones state starts with 14 zeros, so an error at zero bit 14 leaves
  the first 29 received bits all zero; the descrambler therefore loads an
  all-zero state but never takes one into step.
- The first choice of flipped frames in ``a2_flipped_frames`` put the
  figure flip in frame 13, which the logic discards as the frame straddled
  by the change to tap 2, so it tested nothing. The two earlier bad frames
  each hold a tap one frame longer, and the figure flip moved to frame 15,
  which tap 2 counts.
- The logic's testbench took 57 s of wall time with two simulators for 18
  cases before the adaptation and 2 min 41 s for 27 cases at first. The
  model's tap figures are now computed only in the five cases that compare
  with them, the cases that check no calibration hold hyb_code 16 and
  ofs_code 0 and let the far end talk from the end of LINK_RESET, and cases
  are shared between the simulators by their length, which brought it to
  1 min 40 s to 1 min 57 s on the shared machine.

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

- The tap choice first took the largest of the seven sums of figures and
  its comparison with the register value's sum in one word, a chain of six
  10-bit compares and selects that missed setup by 1.03 ns at the slow
  library on three endpoints (``taps.chosen``). It now scans one tap a
  word after the last frame, which adds 8 words to TAPS.
- The flow takes about 43 CPU minutes, 32 of them in the detailed router,
  and ran twice in CI (its bench and the planted derate slip), which took
  CI past what two cores can finish in 120 minutes. The derate slip now has
  its own synthesis-only command (CI time). The router's first pass
  took 11.4 CPU minutes at 40 % utilisation and 0.40 placement density and
  11.2 at 25 % and 0.30, so a looser floorplan does not help. Area mapping
  in ABC and synchronous resets both gave more cells after synthesis than
  the default mapping of the same logic (5160 against about 4920, and 5503
  against 5175), and neither was routed. The router's time is left
  as it is, and the pending list carries the two-core estimate.

CI time
-------

The sign-off run of f3d8d68 took 324.4 CPU minutes, and CI on two cores
needs less than about 200 to finish in 120 minutes. Figures in this section
come from runs on the design of 3adcb06, which is that of f3d8d68, on a
shared host whose load put CPU seconds about 5 to 10 % above the sign-off
run's. Time points and router violations do not depend on the load.

- The planted fault ``flow_derate_dropped`` was caught by rerunning the
  whole flow, about 48 CPU minutes, only to read ``timing_derate`` as 0 %.
  ``python3 flow/flow.py --derate-only`` now runs the stock synthesis
  alone, loads the netlist and the SDC into OpenROAD with ideal clocks and
  no wires (``flow/synth_derate.tcl``), and reads the derate back with the
  routed flow's own procedure, now in ``flow/derate.tcl``. It fails unless
  the derate is 5 %. On a clean copy it printed 5 and exited 0 in 60.7 CPU
  s, and with the patch applied it printed 0 and exited 1 in 62.7 CPU s.
  It was run by hand, not inside a whole ``signoff run``.
- The detailed router was rerun with two threads from the sign-off run's
  databases with one setting changed. Every attempt ended with 0 route
  violations and a 5 % derate. CPU minutes:

  ============================  ======  ======  ======  =====  =============
  Run                           Pass 0  Pass 1  Router  Whole  Hold slow (ps)
  ============================  ======  ======  ======  =====  =============
  baseline rerun                13.3    14.5    34.1    45.3   43.3
  M2 and M3 adjustment 0.5      12.4    13.9    37.1    47.4   38.4
  one site of cell padding      11.9    13.5    40.8    51.2   37.2
  placement density 0.60        11.1    12.4    31.7    47.7   33.1
  ============================  ======  ======  ======  =====  =============

  The layer adjustment moved demand to M4 and M5 but needed two more
  repair passes, and the padding left 176 violations after the second pass
  against 77. Density 0.60 saved about 2 CPU minutes, within the host's
  spread, and changed the layout and the hold slack, so it was not taken.
  The two full passes take about 13 CPU minutes each whatever the setting,
  so the router's time follows the nets and pins rather than congestion.
- The lane's transient was rerun at tt on the sign-off run's own deck
  (transistors, 1184 UI sent, 1024 forward and 128 back-channel bits
  compared) with one option changed. A reltol of 2e-3 took 46,508 time
  points against 48,732, but the forward eye fell from 75.95 to 74.69 mV
  and lost one step of width, so it was not taken. An abstol of 1e-10 A
  gave the same points and figures. A shorter settling lead, judged by
  cutting the sign-off run's raw file, saves 2.6 % of the points at 128 UI
  and takes 3.1 mV off the back-channel eye from 96 UI down, so the lead
  stays at 160 UI.
- With the derate command, CI was estimated at about 279 CPU minutes before
  the new benches were counted. The capture bench adds about 8 to 10 CPU
  minutes a corner, the bias bench about 1.5 and the slicer bench a few
  more than before, and the sign-off run of 620acba took 309.9 CPU minutes
  (70 minutes on eight cores), so at least 155 minutes on two cores, over
  120. ``ci_two_cores`` stays pending. The lanes alone take about 145 CPU
  minutes.
- The tap adaptation took the sign-off run of 58dafbf to 371.6 CPU minutes
  (82 minutes on eight cores), so at least 186 minutes on two cores. Its
  own additions are the model bench's figures at 6 and 18 mm (about 1.3
  CPU minutes a run, in six runs) and a logic bench of 27 cases (about 3.5
  CPU minutes, in three runs), about 20 CPU minutes together. The rest of
  the rise, about 40 CPU minutes, was not traced to a bench, since the
  signoff report gives times by check group only (spec 3297 s and faults
  1408 s of wall time).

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

- The lane took every back-channel decision 450 ps after the slicer clock,
  so it could not see a late capture (finding V3). ``navduo.lane`` now
  saves ``v(ck2g_dig)``, takes each decision at the ``ck2g_dig`` edge that
  the capture rule picks for the trained phase, and prints
  ``back_capture_margin_ps`` with the capture bench's setup time. The
  sign-off run of 620acba gives 313.4, 258.8 and 406.8 ps at tt, ss and ff
  with 0 errors in 128 back-channel bits each. Before that run, on the tt lane of the sign-off run of f3d8d68, whose raw
  file lacks ``ck2g_dig``, a clock rebuilt 33.4 ps ahead of phase 0's
  slicer edge gave 0 errors in 128 back-channel bits and a margin of
  307.4 ps at phase 1.
- The lane now also prints ``model_back_eye_error_pct``, the model's back
  eye against its own ``back_eye_mv``: 1.3, 6.6 and 2.9 % at tt, ss and ff
  in the sign-off run of 620acba.

Tail bias
---------

Figures in this section come from the transistors, from ``make tails``,
``bench/bias.py`` and ``bench/review/r12_ser8to4.py`` at the corner named,
and from ``python3 bench/crossed.py`` at the crossed corners.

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
  comes from a constant-gm reference into a 4-fin diode, and its PMOS was
  then a 16-fin lvt device near weak inversion (512 fins of rvt since
  finding V2). The tail bench (transistors) gave 25.0, 26.5 and 28.9 uA at
  tt, ss and ff with the PMOS 230, 132 and 287 mV above saturation, and 34.4
  uA with 89 mV at ss with resistors 15 % low (make crossed). The bias block
  then drew 190, 186 and 219 uA at tt, ss and ff, against 185 uA at tt
  before, and exceeded its 0.2 mA budget by 19 uA at ff. Folding the V-to-I
  loop into the constant-gm reference later brought it inside the budget at
  every corner.
- The tail bench loaded vb_bc with one device whose fins were counted by
  hand from the filter's tails, and the count went stale when the filter
  changed (35 fins against 126 in the second filter). The bench now
  instantiates the filter itself on the line, and the tt figures did not
  move.

- Finding V1. The constant-gm reference's start-up device stayed on in
  several mismatch seeds, because its turn-off device (16 fins) sank about
  3.5 uA against a 3.1 uA pull-up and a few millivolts of offset left the
  pull-up winning. With every device of the bias block seeded, the bias
  bench at tt on the previous block found 6 of 30 seeds whose start-up
  device carried more than 1 % of the reference, the worst 1.22 uA of
  4.74 uA. The pull-up is now 1.5 Mohm (about 0.5 uA), ngmsuoff copies ngma
  at 128 fins and sinks about eight times that, and the start-up device is
  an rvt device that sees a negative gate-source voltage once the loop
  runs. ``bench/bias.py`` (30 seeds and three starts, transistors) gives a
  worst start-up share of 0.0001, 0.0034 and 0.0000 % at tt, ss and ff,
  held under 1 % by the row ``bias_startup``. On both supply ramps the
  reference starts by itself and the start-up device carries at most
  0.1 nA.
- Finding V2. The reference's 4-fin PMOS mirror, the 16-fin line PMOS and
  the 4-fin line diode carried most of the offset, and the filter's first
  tail spread from 25 to 148 uA over 30 seeds at tt on the previous block
  (sigma 42 %, bias bench). The reference pair and both mirrors now run in
  weak inversion on many fins. A first try with pmos_lvt mirrors of 128
  fins and nmbc of 1024 matched about as well, but at that density the
  drain voltages set the mirror ratios, and the tail rose 23 % from tt to
  ff. pmos_rvt mirrors of 64 fins and nmbc of 512 bring the rise to 21 %,
  and rgm (27.3 kohm) was then set for the tail at tt. The nominal first
  tail is 84.44, 89.57 and 102.33 uA at tt, ss and ff, -0.6, +0.9 and
  +3.0 % from before. Over 30 seeds the bias bench gives a sigma of 23.7,
  17.6 and 25.1 % (59.8 to 143.9, 69.4 to 133.6 and 70.8 to 179.6 uA), so
  the aim of 5 % is not met. The line diode ndbc and the filter's tails
  both run at 6.25 uA per fin with gm/Id near 12.4 /V, where the 15 mV
  sigma of ndbc's 4 fins moves every tail by about 19 %. Halving that share
  takes 16 fins and 100 uA, which the 0.2 mA budget does not allow.
- The V-to-I loop, which only biased the replica loops' amplifiers, is
  folded into the constant-gm reference. nbiasp (32 fins of pmos_rvt) now
  copies gmp and gives the amplifiers about 1.7 uA, about 10 % less than
  before at tt and ff. Removing the loop saves 9.4 uA, the smaller pull-up
  2.6 uA, the reference's lower current 6.2 uA and the amplifiers' second
  stages about 3 uA at tt. The swing reference still takes vref, so every
  forward swing keeps its vref/R law. The block is inside its budget at tt,
  ss and ff, but ``make crossed`` gives 234.9 uA at ff_hot and 274.9 uA at
  ss_rlow (252 and 302 uA before), because every vref/R line of the forward
  tails follows the corner. The tails bench (``bench/tails.py``,
  transistors) gives:

  ===============================  ============  ============  ============
  Figure                           tt            ss            ff
  ===============================  ============  ============  ============
  bias_current_ua                  168.5         168.4         195.5
  bias_current_ua before           190           186           219
  bc_line_ua                       24.9          26.7          29.8
  bc_mirror_margin_mv              272.1         193.8         318.3
  tail_error_max_pct               0.35          1.34          0.17
  forward tails' wake (ns)         8.4 to 10.5   9.3 to 12.7   6.7 to 8.2
  ===============================  ============  ============  ============

- The replica loops oscillate under full mismatch of the bias block. With
  every device of the block seeded, the zero-state start of the bias bench
  failed at tt in seeds 24 and 28 with the time step collapsing at the
  swing node. In seed 24 the pre-driver's loop swings between 0.22 and
  0.57 V at drpre with a period of about 8 ns from 24 ns on, from the zero
  state and from a 10 ns supply ramp alike, while the same seed's operating
  point is regular. With the slicer bench's draws the same start failed in
  seeds 26, 28 and 30. The previous block with its own draws started in
  every seed. This was not analysed, and it must be before the replica
  loops are trusted under mismatch. The bias bench therefore seeds only the
  constant-gm reference, its start-up and the back-channel line, and keeps
  the replica loops, nbiasp, nbiasn and the swing reference nominal. The
  slicer bench seeds the whole block and starts from the nominal operating
  point, and it converged in every seed.
- At ff, seed 8 of the bias bench stalled under gear 3.5 ns into the
  zero-state start at every step from 0.05 to 0.3 ns, while trap ran
  through. The bench retries a run with trap when gear gives up and prints
  ``method_retries`` (0, 0 and 1 at tt, ss and ff). A first version held
  31 copies of the block in one deck and took about 250 CPU s a start,
  against about 1.5 s for one copy a run (89, 81 and 95 CPU s a corner in
  all).
- Stacked tails were tried against the rest of the spread and not taken.
  ndbc and the filter's five tails became stacks of four nmos_lvt devices
  in series, each member with four times the fins, so each stack works as
  one device of 80 nm with a quarter of the threshold sigma, and the
  mirror ratios hold. The filter's input pairs, loads and capacitors were
  unchanged. The bias bench at tt (30 seeds, transistors) gave:

  ================================================  =================
  Variant                                           First-tail sigma
  ================================================  =================
  single devices                                    23.7 %
  stacks of four                                    16.5 %
  stacks of eight                                   16.8 %
  stacks of four, only reference and nmbc seeded    16.3 %
  stacks of four, only ngmpa, ngmpb, nmbc seeded    21.8 %
  ================================================  =================

  At ss and ff the stacks gave 12.5 and 17.4 %, and in the slicer bench the
  filter gain's sigma fell to about a quarter and f0 ranged over 0.83 to
  1.69 GHz. Three things kept them out. The top member of ntailc1 and
  ntailc2, the common-mode amplifiers' tails, keeps only 13 mV above its
  saturation voltage at ss (66 mV for the single device). The line's wake
  transient stalled under gear, at ss on its first steps and at tt unless
  reltol was 1e-4, so both wake figures (8.78 and 9.19 ns to 99 % against
  8.42 and 9.02 ns) were taken with other settings. And the spread that
  remains comes from the reference's PMOS mirrors, which the stacks do not
  touch. In weak inversion the 3.8 mV sigma of a 64-fin mirror moves its
  current by about 10 %, and ngmpb sets both the reference's mirror ratio
  and the line's. Reaching 5 % needs those mirrors at a lower gm/Id, for
  example as PMOS stacks at the same current, together with a larger line
  diode or tails at a lower gm/Id.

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

- The first capture bench held the filter's output at the wanted size with
  an integrating servo on its input, solved in the operating point, which
  found a second solution with the filter's input at -70 V and its output
  common mode at 0.33 V. A nodeset did not steer it away. The filter is now
  driven with a fixed half of the wanted input, and the bench fails unless
  the slicer input at each timed edge is within 10 % of it.
- ``navduo.devenv`` wrote the kit's model card and OSDI paths under
  ``/opt/pdk`` (finding V11). It builds them from ``$PDK_ROOT`` now and
  fails, writing nothing, when the variable is unset or a file is missing.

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

- Finding V4. The model placed the forward data a fixed 25 ps
  (``PHI_DELAY``, ckbuf4g's in-to-phi delay at tt) after the origin of the
  neighbours' bits and current spikes. The lane starts its 15 ps clock
  ramps at that origin and the driver bench opens its window at the middle
  of the phi rise, so the model needs ckbuf4g's delay plus half an edge,
  which follows the corner. ``bench/blocks/ckbuf4g.sp`` gives 32.85, 40.31
  and 28.66 ps at tt, ss and ff. The model's clock group now measures it
  into ``phi_delay_ps``, and ``navduo.model.pulses.Link`` refuses
  parameters without it. Timed by this delay, a least-squares fit of the
  f3d8d68 lanes' far-end output (950 bits) peaks 138, 140 and 134 ps after
  the window, against 136, 138 and 134 ps for the model's pulse.
- The lane's alignment of the neighbours is fixed, so the model also sweeps
  the neighbours' bits, spikes and supply currents over one UI against the
  forward data and prints the worst as
  ``model_forward_eye_worst_align_mv`` (82.2, 71.1 and 92.1 mV at tt, ss
  and ff). A first sweep of 8 steps gave 85.73 mV at tt and missed the
  worst between its steps, so the sweep has 16.
- Finding V12. The model's back-channel eye was the worst case, twice the
  main cursor less the reach of every ISI, echo and NEXT cursor, sampled at
  the best of the eight ``phase_sel`` instants with NEXT timed from the
  clock origin. It read 38.25, 39.76 and 22.86 mV against the lane's 66.35,
  63.65 and 52.07 mV. The chain of far-end drive, channel, hybrid and filter
  agreed within 4 % with a fit of the lane's slicer input, so the gap was
  the reference point and the instant. ``model_back_eye_mv`` is now the
  opening at the tail that 128 compared bits reach (p = 1.08e-2), without
  noise, at the best instant on a 5 ps grid, with NEXT launched 0.3 UI
  after the clock as in the lane. The worst case is kept as
  ``model_back_eye_worst_mv`` and the opening at the best ``phase_sel``
  instant as ``model_back_sample_mv``.
- Finding V5. The model's own figures had no known-answer test.
  ``tests/test_model_known.py`` runs the forward margin, the repeating
  levels, the wake and the lane's agreement figure on a synthetic link
  whose pulse has a flat top, against answers computed in the test from
  Gaussian tails. Each of seven broken copies (the pulse without its
  factor of one half, the margin at the compared tail instead of 1e-12, no
  noise in the eye or in its spread, a reversed wake shift, and the
  agreement against the wrong figure or divided by the model's) fails at
  least one of these tests, while the rest of the suite caught only two of
  them. The wake model scales the whole settled signal by the current
  share, FEXT and the neighbours' currents included, although they do not
  depend on this slice's current. The tests follow that choice, which was
  not changed.
- Line length for the tap adaptation. The channel's vector fit with the 16
  complex poles of 12 mm left an rms error of 0.021 at 18 mm, because the
  longer line ripples faster in frequency, so a line longer than 12 mm
  gets complex poles in proportion to its length (24 at 18 mm, 2.3e-3).
  The fitted pulse lies within 0.04, 0.14 and 0.24 % of its peak of an FFT
  of S21 cut at 40 GHz at 6, 12 and 18 mm. The rails' bounce at another
  length is scaled by the data line's own change of transfer, which the
  transistor benches have not checked.
- The far end's window figure and the statistical margin can pick
  different taps. The far end samples half a UI after its forwarded
  clock's crossing, 129.1, 131.8 and 127.2 ps after a bit's multiplexer
  window at tt, ss and ff at 12 mm, which is 10.6, 6.9 and 2.3 ps before the
  best phase of the statistical eye at tap 2. At tt and 6 mm the samples
  fall 12 ps after that best phase, where tap 1 gives 42.1 mV of margin
  against 36.8 mV at tap 2, so the figures choose tap 1 while the best
  margin at the best phase is tap 2's 52.5 mV. The figure also reads the
  worst of 512 samples, far inside the 1e-12 contour. At tt and 18 mm tap
  3 has the best margin (19.6 against 18.0 mV) but its figure gains only
  1.27 steps, so the register value stays. These figures come from the
  model on the committed block parameters, 128 windows of 512 bits a tap.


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
  and 5.9 % above the lane. Most of the ss gap was the model's fixed phi
  delay (finding V4, below).

- With ``phi_delay_ps`` measured per corner, the model was compared with
  the lanes of the sign-off run of f3d8d68 (transistors, 1024 forward and
  128 back-channel bits) on the block parameters that those lanes measured.
  The model's eyes are statistical, without noise or jitter, at the tail
  that the compared bits reach.

  ==============================  ======  ======  ======
  Figure                          tt      ss      ff
  ==============================  ======  ======  ======
  lane forward_eye_mv             75.95   86.18   93.34
  model forward eye at 25 ps      85.67   70.30   98.83
  model forward eye, measured     90.47   95.34   92.08
  forward agreement, measured     19.1 %  10.6 %  1.4 %
  lane back_eye_mv                66.35   63.65   52.07
  model back eye                  66.93   67.70   53.31
  back agreement                  0.9 %   6.4 %   2.4 %
  ==============================  ======  ======  ======

  At ss the model's eye spans 71 to 95 mV over the neighbours' alignment,
  so the lane's fixed timing sits near the best case there. The lane's
  main cursor peaks 6.2, 4.9 and 6.5 % below the model's, which accounts
  for 7.9, 5.8 and 9.0 mV of the forward eye. The rest is interference,
  about 6.6 and 3.4 mV more in the lane at tt and ss and about 10 mV less
  at ff. Sampling on the forwarded clock costs the lane 2.4 mV at ff and
  nothing at tt and ss. The model bench on the new cells
  (``signoff sim signoff/navduo.toml model``) gives a forward margin of
  33.9, 38.6 and 32.1 mV at tt, ss and ff (1 mV rms noise and 0.5 ps rms
  jitter), and agrees with the same lanes within 19.1, 10.6 and 1.3 %
  forward and 1.0, 10.7 and 2.0 % back. The lanes of the sign-off run of
  620acba give 19.3, 10.7 and 1.1 % forward and 1.3, 6.6 and 2.9 % back.
- At ff the model's back eye keeps an error in the residual echo. The model
  picks hybrid code 19 where the logic trained the lane at 20, and at code
  20 the lane's echo is 3.4 mV rms against the model's 7.3 mV with a
  correlation of 0.96, so the model's hybrid balances about half a code
  away from the lane's, at a code interpolated between the measured codes
  16 and 24. At code 20 the model's back eye would be 41.8 mV, 19.7 % below
  the lane. This was not corrected.

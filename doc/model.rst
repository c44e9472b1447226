Statistical model
=================

The model turns block simulations on the transistors into pulse responses of the whole
link, and from them into the forward margin at an estimated BER of 1e-12, the wake time
after idle and the slicer decisions that the logic's testbench sees. It is the Python
package ``navduo.model``. Every bench that uses it (``model``, ``lane``) runs the block
benches afresh at its own corner, and ``make model-params`` writes the same parameters for
the three corners to ``navduo/model/params`` for the logic's testbench, which has no corner
of its own.

Block benches
-------------

``navduo.model.blocks`` runs each block through its subcircuit ports on the corner's header
and netlist. Clocks and data come through a source resistance with real edges, and every
block is loaded with its next stage. The model bench (``python3 -m navduo.model``), block
benches and model together, took 5.4, 5.1 and 5.8 CPU minutes at tt, ss and ff on a
loaded machine, of which the model's own arithmetic is about 1.5 minutes. The slicer's runs
fall back to a shorter step at ff, and the supply network below takes about 3 s.

=====================  ===============================================================  ==========================================
Bench                  Circuit                                                          Parameters
=====================  ===============================================================  ==========================================
driver pulses          both ``mux4cml`` on bench phi pulses, both ``predrv``, the       ``driver_main_pulse_ma``,
                       driver and replica at ``post_taps`` 2, ``bias``, pad, hybrid     ``driver_post_pulse_ma``,
                       with filter, the committed ladder and the far end. PRBS15 of     ``replica_*_pulse_ma`` (per segment),
                       other seeds on the main and on the post multiplexer for 64       ``bench_far_end_mv``
                       windows, the pulses fitted by least squares
pad networks           AC into ``pad_dq``: back termination, pad, hybrid and filter,    ``pad_impedance_ohm``, ``pad_network_ohm``,
                       with and without the driver, and with the ladder and far end     ``echo_pad_ohm``, ``hybrid_pad_gain``
replica network        AC into the replica node at hyb_code 0, 8, 16, 24 and 31         ``echo_replica_ohm_code*``
filter                 ``lpf`` biased by ``bias``, loaded by ``slicer``. Noise of       ``filter_gain``, ``filter_noise_mv_rms``
                       hybrid, filter and slicer at the slicer input
bias settling          ``en_fc`` staged one group per word after idle, driver current   ``settling_current_ma``,
                       into the pad with a forward zero held                            ``settling_final_ma``
slicer offset          threshold at ofs_code 0, +24 and -24, staircases of 1 mV         ``slicer_step_mv``, ``slicer_offset_mv``
slicer clock           ``ckbuf2g`` and ``phmux`` into the slicer's clock                ``slicer_clock_delay_ps``
phi delay              ``bench/blocks/ckbuf4g.sp``: ``ckbuf4g`` with both ``mux4cml``,  ``phi_delay_ps``
                       ``fwdclk`` and the clock pad as its load, 15 ps clock edges
slicer noise           ``.noise`` at a bias point inside the integration phase          ``slicer_noise_mv_rms``
supply network         ``navduo.model.supply``, no transistors: the package, the        ``bounce_*_ohm``, ``rail_drv_*_ohm``,
                       slice's decaps as ``slice.sp`` places them, both pads with       ``rail_vss_*_ohm``
                       their back terminations, the ladder and the far end
=====================  ===============================================================  ==========================================

Currents are per segment and per bit of one against a background of zeros, so a
``post_taps`` of k gives the pad a current of (16 - k) times the main pulse plus k times the
post pulse one UI later. They are fitted from a PRBS rather than taken from a single bit,
because a bit's current depends on its neighbours in the pulse-switched multiplexers. At
each of 125 phases of the UI the fit takes a constant and the symbols of both streams from
-1 to 9 UI back (-1 to 12 UI for the far end), and it fails when the two streams are too
alike (a condition number above 50) or the windows too few. The bench runs at
``post_taps`` 2, where the lane runs. In the model run at tt listed under Results the fit
left 1.3 mV rms at the far end, and the driver bench took 116 CPU seconds.

AC sweeps run from 10 MHz to 40 GHz. The transfers are
interpolated in magnitude and phase, roll off on a raised cosine from 30 GHz and are zero
above 40 GHz.

The slicer's noise is found without KLU, which breaks ``.noise``. A DC sweep of its clock
finds the level at which the tail current holds the integration nodes at 0.85 of the
supply, as in the middle of the integration phase, and ``.noise`` there gives the
input-referred density. The rms noise is that density over a bandwidth of 1/(2T), where T
is the time that the integration nodes take to fall to half the supply in the offset run.
The precharge devices carry current at that bias point, so the figure is pessimistic.

``phi_delay_ps`` places the forward data against everything that the lane times from its
clock origin: the neighbours' bits and current spikes, and the far end's back-channel bits.
The lane starts the ramps of its 4 GHz clock sources at that origin, while the driver bench
opens a multiplexer window at the middle of its phi rise. The delay is therefore taken from
``ckbuf4g``'s bench, run with the lane's 15 ps clock edges, as the time from the start of
the input ramp to the middle of phi0's rise in the fourth window. The bench fails when phi0
gives no rise or one outside a UI. The model has no default for the delay, so parameters
without it are refused.

Channel
-------

``navduo.model.channel`` solves the telegrapher's equations of the data line and both
neighbours from the per-unit-length values in ``bench/channel.py``, the same ones that
generate the ladder, and keeps the four ports ``n_dq``, ``n_nb1``, ``f_dq`` and ``f_nb1``
with the second neighbour matched. The paths from one end to the other lose the ideal delay
of 75.9 ps before a vector fit (``skrf.vectorFitting.VectorFitting``, 2 real and 16
complex poles from 1 MHz to 40 GHz) and get it back afterwards. The fitted pulse between 50
ohm terminations lies within 3 % of its peak from an FFT of S21 to 100 GHz, and the fit
gives 5.0 dB of loss and -30 dB of NEXT at 8 GHz.

The channel and every pulse can be built for another length of the same line
(``length_mm``), which only the tap adaptation's figures use. A line longer than
12 mm gets complex poles in proportion to its length, 24 at 18 mm, because the longer
line ripples faster in frequency. At 6 and 18 mm the loss at 8 GHz is 2.47 and
7.46 dB and the delay 38.0 and 113.9 ps, and the fitted pulse lies within 0.04 and
0.24 % of its peak from an FFT of S21 cut at the model's 40 GHz. The rails' bounce at
another length is scaled by the data line's own change of transfer, an approximation
that the transistor benches have not checked.

The lane's terminations are added as admittances at the ports: the slice's pad (measured),
50 ohm with 150 fF at the far end, and the same at both ends of the neighbour. The node
impedance matrix Z = (Y_fit + Y_loads)^-1 gives every transfer below.

Supply network
--------------

Every line current of the lane returns through the package that the slice shares with its
two neighbours, while the lines and the far end are referenced to board ground. Both rails
of the slice therefore move together against board ground, and the pad passes that bounce
to the line through its 50 ohm back termination (to ``vdd_drv``) and its 150 fF (to
``vss``). ``navduo.model.supply`` builds the lane's supply network without transistors:
``bench/package.sp`` with the neighbours' decaps, the decap instances of ``spice/slice.sp``,
``pad_dq`` and ``pad_ck`` with their terminations and pad capacitors, the committed ladder,
the far end with its driver silent at mid level and the neighbours' terminations. Each
current below is swept alone from 10 MHz to 40 GHz, once with the package and once with
ideal rails. The difference of the far-end hybrid outputs is ``bounce_*_ohm``. The rails
against board ground are kept as ``rail_drv_*_ohm`` and ``rail_vss_*_ohm``. These
transfers pass near zero, so they are interpolated in real and imaginary parts.

============  ==================================================  ==========================================
Current       Flows                                               Waveform in the model
============  ==================================================  ==========================================
``dq``        into ``pad_dq`` from ``vss``, and the same from     the driver's measured current
              ``vdd_drv`` into ``vss`` through the dummy
``ck``        into ``pad_ck``, the dummy likewise                 eight segments of the driver's main pulse,
                                                                  a one in the phi0 and phi1 windows
``nb1``,      into a neighbour line's near end from its ``vss``   4 mA symbols of one UI with 15 ps edges,
``nb2``                                                           0.3 UI after the 4 GHz clock edges
``supply1``,  from a neighbour's ``vdd`` to its ``vss``           the 2 Gb/s part (2 mA symbols, 30 ps
``supply2``                                                       edges) and the 10 mA triangles of 25 ps
                                                                  at every 4 GHz edge, as
                                                                  ``navduo.neighbours`` draws them
============  ==================================================  ==========================================

The forwarded clock's output cell is a driver cell at half the main tail, so its current is
taken as eight segments of the data driver's measured pulse rather than from a bench of its
own. The slice's other supply currents (pre-drivers, multiplexers, clock buffers) flow from
rail to rail and are left out. The supply network has no DC drop, although the lane's rails
sit 15 mV closer together than the benches' supply at tt.

Pulses
------

With I_d and I_r the driver's and the replica's current spectra, H the filter, G the
hybrid's pad-path gain and Z the node impedance matrix, ``navduo.model.pulses`` gives

=====================  ============================================================
Pulse                  Spectrum
=====================  ============================================================
forward, far end       I_d (Z(f_dq, n_dq) + B_dq), with the pad network without the
                       driver
echo, slicer           (E_pad I_d + E_rep(code) I_r) H
back channel, slicer   I_far Z(n_dq, f_dq) G H, with the pad network with the driver
NEXT, slicer           I_nb Z(n_dq, n_nb1) G H
FEXT, far end          I_nb (Z(f_dq, n_nb1) + B_nbk), for neighbour k
back leak, far end     I_far (Z(f_dq, f_dq) - 25 ohm)
neighbour supply       I_sup B_supplyk
repeating, far end     8 I_seg B_ck for the clock pattern, plus the triangles
                       through B_supply1 + B_supply2, as a Fourier series of 4 UI
=====================  ============================================================

The driver's own output is part of its measured current, so its pad sees the pad network
without the driver. Between the measured codes the inverse of E_rep is interpolated
linearly in the code, as the replica load's conductance is. B is a transfer of the supply
network. I_far is 1 mA with 60 ps edges for 500 ps, I_nb is 4 mA with 15 ps edges for one
UI and I_sup is 2 mA with 30 ps edges for 500 ps, so each is one symbol. The inverse FFT
runs on 2^17 points of 0.5 ps.

Statistical eye
---------------

A forward bit of one or zero is a symbol s of +1 or -1 that sends half the pulse, so the
sample at phase t is c_0 s_0 + sum c_k s_k + n, with c_k = p(t + k UI) / 2 for k from -4 to
64. The threshold is the mean level. The forward data follows the 4 GHz clock origin by
``phi_delay_ps``. The interference of the other cursors and of both neighbours' lines (FEXT
and their bounce, 69 cursors each, launched 0.3 UI after the origin as in the lane) is the
convolution of their two-point distributions on a grid of 50 uV, and Gaussian noise of 1 mV
rms is convolved in. Sampling jitter of 0.5 ps rms moves
every cursor along its own slope at once, so the eye at a phase is the Gaussian mixture of
the eyes at the phases around it.

The back channel's leak and the neighbours' 2 Gb/s supply currents change every 8 UI, and
the forwarded clock and the neighbours' current spikes repeat every 4 UI, all timed from
the 4 GHz clock edges. A forward bit therefore sees one of eight sets of them, by its
position in the 2 GHz cycle: 17 cursors of each slow current at its own offset, and the
repeating waveform at that instant less its mean over the positions. The eye is the mixture
of the eight positions with equal weight.

``forward_margin_mv`` is the distance from the threshold to the nearer 1e-12 contour at the
best phase, where each symbol's own error probability reaches 1e-12 (7.034 sigma for noise
alone). The forward eye heights are found from the same distributions without noise or
jitter, since the lane's transient has neither, at the best of the phases 1 ps apart.
``model_forward_eye_mv``, the figure that the lane's ``forward_eye_mv`` is compared with, is
the opening between the contours at the tail probability that the lane's compared bits
reach: the lowest of n = 512 ones lies below the level of tail probability p in half of
all runs when (1 - p)^n = 1/2, so p = 1.35e-3 for the 1024 compared bits.
``model_forward_eye_worst_mv`` is the worst case, 2 c_0 less the whole reach of the
interference at the worst position, which a run of 1024 bits does not come near because
about 200 small cursors would all have to line up.

The lane fixes the neighbours' timing against its own clock, which a system does not
promise. ``model_forward_eye_worst_align_mv`` is ``model_forward_eye_mv`` at the worst
alignment: the neighbours' bits, current spikes and 2 Gb/s supply currents are moved later
against the forward data in 16 steps over one UI, and the smallest opening is kept, with
its shift as ``forward_worst_align_ps``. The forwarded clock and the back channel's leak
stay with the slice's own clock. A shift of one UI only changes which of the eight
positions a bit takes, so one UI covers every alignment.

Back-channel eye
----------------

The slicer input of a back-channel bit is c_0 s_0 plus its own ISI (15 cursors 500 ps
apart), the residual echo of the forward bits (97 cursors one UI apart, timed by
``phi_delay_ps``) and NEXT from each neighbour (97 cursors, launched 0.3 UI after the clock
origin). Both neighbours are taken to couple alike. The sampling instant is measured from
the far end's launch, which is also the clock origin.

The hybrid code is the one with the best worst-case height at its best instant on a 5 ps
grid over the 500 ps UI. At that code, ``model_back_eye_mv`` is the opening between the
contours at the tail probability that the lane's 128 compared back-channel bits reach
(p = 1.08e-2), without noise or jitter, at the best instant of the same grid. This matches
the lane's ``back_eye_mv``, which takes the best of 100 phases over the UI at the slicer
input. ``model_back_sample_mv`` is the same opening at the best of the eight instants that
``phase_sel`` offers (``slicer_clock_delay_ps`` after each 4 GHz edge), which is the
figure to compare with the lane's ``back_sample_mv``, and ``phase_sel`` is that best
instant. ``model_back_eye_worst_mv`` is the worst case, 2 c_0 less the sum of every other
cursor's magnitude.

Wake
----

Leaving idle restages ``en_fc`` one group per word. A driver current at a share s of its
final value scales the far-end signal by s and lifts it by (1 - s) times half its DC swing,
because a zero is current into the pad and the far end keeps its threshold. Bisection finds
the band of s over which the eye at the settled best phase stays open at 1e-12 with the
same noise and jitter, and ``wake_words`` counts the words until the current stays inside
that band. When the last simulated word is still outside, or more than 1 % from the final
current, the count is the number of simulated words, printed as a lower bound.

Link model for the logic
------------------------

``navduo.model.link.LinkModel`` returns four slicer decisions per word. Its timing, the
definition of ``echo_lag_ui`` and the sign of ``offset_v`` are in its docstring. The
forward bits of a word reach the main multiplexer 8 UI after their 2 GHz cycle starts,
plus ``phi_delay_ps``, and the far end launches its back bits at the start of each 2 GHz
cycle, as in the lane.

Each forward bit echoes with the post taps that it was sent with, so the echo of a word
in which the tap changes mixes both taps' cursors. ``LinkModel.forward_word`` gives the
far end its samples of the previous word's forward bits: each bit's pulse at its own
tap, both neighbours' FEXT and 2 Gb/s supply currents from seeded random bits, the far
end's own back-channel leak, the repeating currents at the bit's place in the 2 GHz
cycle, 1 mV rms noise and 0.5 ps rms jitter through each cursor's slope. The far end
samples half a UI and one and a half UI after each crossing of its forwarded clock
(1100 in every 4 UI through the forward path at post_taps 0, crossing its own mean),
129.1, 131.8 and 127.2 ps after a bit's multiplexer window at tt, ss and ff, which is
10.6, 6.9 and 2.3 ps before the best phase of the statistical eye at post_taps 2.

``navduo.model.taps`` holds the window figure, the smallest sample among the ones plus
the smallest negated sample among the zeros in steps of 2 mV, clipped to 0 to 255.
``tap_figures`` takes the mean and spread of the figure over 128 windows of 512 bits of
the logic's PRBS31 at each fixed tap, and ``adapted_tap`` applies the logic's rule: the
tap of the largest mean, the lower on a tie, replaces the register value only with a
gain of two steps. The model bench prints the adapted tap and its forward margin at 12,
6 and 18 mm, and each tap's mean figure and spread.

Results
-------

Model figures from the model bench of the signoff run of commit 620acba (``signoff run`` of a
clean clone, 2026-12-21), with ``post_taps`` 2, the reset value that the model gives the logic.
The margins are estimates from the
statistical eye with 1 mV rms Gaussian noise and 0.5 ps rms Gaussian jitter. The eye
openings are statistical too, without noise or jitter, at the tail that 1024 compared
forward bits or 128 compared back-channel bits reach. The parameters in
``navduo/model/params`` were written by ``make model-params`` on the working tree while the
bias block of that commit was being sized. The tt file may predate the last edit of
``spice/bias.sp``, and the ss and ff files follow it. The logic's bench trains on them.

======================================  ==============  ==============  ==============
Figure                                  tt              ss              ff
======================================  ==============  ==============  ==============
``forward_margin_mv``                   33.9            38.6            32.1
``wake_words``                          5               5               5
``model_forward_eye_mv``                90.5            95.3            92.1
``model_forward_eye_worst_mv``          70.7            81.3            66.5
``model_forward_eye_worst_align_mv``    82.2 (3.9 ps)   71.1 (15.6 ps)  92.1 (0 ps)
``model_back_eye_mv``                   67.0            70.4            53.1
``model_back_sample_mv``                66.7            69.7            53.0
``model_back_eye_worst_mv``             38.6            42.1            10.0
best ``post_taps`` (its margin)         2 (33.9)        2 (38.6)        3 (33.5)
``hyb_code`` of the back eye            16              12              19
worst-case echo at that code            12.5 mVpp       15.6 mVpp       32.2 mVpp
``phase_sel`` of the back eye           1               1               1
``echo_lag_ui``                         9               9               8
``phi_delay_ps``                        32.85           40.31           28.66
slicer trim step                        -2.11 mV        -2.28 mV        -2.15 mV
======================================  ==============  ==============  ==============

The shift after the worst-alignment figure is ``forward_worst_align_ps``. A positive
``ofs_code`` lowers the slicer's threshold, so it raises the decisions, and a higher
``hyb_code`` turns the residual echo from following the forward ones to opposing them.

Agreement with the lane
-----------------------

The lane prints ``model_eye_error_pct`` and ``model_back_eye_error_pct``, the distance of
``model_forward_eye_mv`` from its own ``forward_eye_mv`` and of ``model_back_eye_mv`` from
its ``back_eye_mv``, each as a share of the lane's figure. The lanes below are those of
the signoff run of 620acba (transistors, 1184 forward UI of which 1024 forward and 128
back-channel bits are compared, on the logic's codes), and the lanes of f3d8d68, the same
forward path with the bias block and filter loads before, are given beside them. The model
is given on the block parameters that the f3d8d68 lanes measured, with ``phi_delay_ps``
from ``ckbuf4g``'s bench on the same cells, and as the 620acba lanes printed it.

==========================================  ==========  ==========  ==========
Figure                                      tt          ss          ff
==========================================  ==========  ==========  ==========
lane ``forward_eye_mv``, 620acba            75.82       86.08       93.05
lane ``forward_eye_mv``, f3d8d68            75.95       86.18       93.34
model, f3d8d68 lanes' blocks                90.47       95.34       92.08
model, 620acba lanes                        90.46       95.33       92.07
``model_eye_error_pct``, 620acba lanes      19.3        10.7        1.1
lane ``back_eye_mv``, 620acba               66.18       66.09       51.61
lane ``back_eye_mv``, f3d8d68               66.35       63.65       52.07
model, f3d8d68 lanes' blocks                66.93       67.70       53.31
model, 620acba lanes                        67.03       70.45       53.09
``model_back_eye_error_pct``, 620acba       1.3         6.6         2.9
==========================================  ==========  ==========  ==========

A least-squares fit of the lane's far-end output on its forward bits (950 bits, cursors -4
to 40, timed by ``phi_delay_ps``) peaks 138, 140 and 134 ps after the multiplexer window at
tt, ss and ff, where the model's pulse peaks at 136, 138 and 134 ps, so the forward data
sits at the right place against the neighbours. What remains is mostly the transmitter's
pulse. The lane's main cursor is 60.09, 55.98 and 64.89 mV against the model's 64.05, 58.87
and 69.37 mV, 6.2, 4.9 and 6.5 % lower, which accounts for 7.9, 5.8 and 9.0 mV of the eye.
Two known causes are left out of the model: the lane's rails sit closer together than the
benches' supply, and the chain of measured current, pad network and fitted line peaks
above the ladder's own far end in the driver bench. The rest is interference, about 6.6 and
3.4 mV more in the lane than in the model at tt and ss, and about 10 mV less at ff, where
it nearly cancels the pulse. Sampling on the forwarded clock's crossings costs the lane
nothing at tt and ss and 2.4 mV at ff, against its eye on ideal slots. At ss the model's
eye spans 71 to 95 mV over the neighbours' alignment and the lane's alignment lies near the
best of it, so only ``model_forward_eye_worst_align_mv`` holds for any alignment.

On the back channel the lane's main cursor at its best phase is 41.8, 38.9 and 38.5 mV,
and the model's 41.8, 40.5 and 39.9 mV, so drive, channel, hybrid and filter agree within
4 %. At ss the new bias block and filter loads raise the model's back eye by 2.7 mV over the
f3d8d68 lanes' blocks, and the 620acba lane's by 2.4 mV. At ff the model's hybrid balances about half a code away from the lane's. A fit of
the lane's slicer input on its forward bits gives 3.4 mV rms of residual echo at the
lane's code 20, with a correlation of 0.96 to the model's echo at that code but half its
size (7.3 mV rms). The model picks code 19, where its own echo lies 3.0 mV rms from the
lane's echo at 20. Its opening at code 20 would be 41.8 mV, 19.7 % below the lane. Code 20
is interpolated between the measured codes 16 and 24.

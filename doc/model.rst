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
benches and model together, took 3.3, 3.2 and 3.6 CPU minutes at tt, ss and ff on a loaded
machine, of which the model's own arithmetic is about 50 s. The slicer's runs fall back to
a shorter step at ff, and the supply network below takes about 3 s.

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
alike (a condition number above 50) or the windows too few. At tt on the blocks of commit
96d9d27 the fitted main pulse at the far end peaks 2.3 % below a single bit's (75.6
against 77.4 mV per symbol at ``post_taps`` 0), and the fit leaves 1.6 mV rms at the far
end. The bench runs at ``post_taps`` 2, where the lane runs, and took 66 CPU seconds at tt.

AC sweeps run from 10 MHz to 40 GHz. The transfers are
interpolated in magnitude and phase, roll off on a raised cosine from 30 GHz and are zero
above 40 GHz.

The slicer's noise is found without KLU, which breaks ``.noise``. A DC sweep of its clock
finds the level at which the tail current holds the integration nodes at 0.85 of the
supply, as in the middle of the integration phase, and ``.noise`` there gives the
input-referred density. The rms noise is that density over a bandwidth of 1/(2T), where T
is the time that the integration nodes take to fall to half the supply in the offset run.
The precharge devices carry current at that bias point, so the figure is pessimistic.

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
64. The threshold is the mean level. The interference of the other cursors and of both
neighbours' lines (FEXT and their bounce, 69 cursors each, timed 0.3 UI after the 4 GHz
edges as in the lane) is the convolution of their two-point distributions on a grid of
50 uV, and Gaussian noise of 1 mV rms is convolved in. Sampling jitter of 0.5 ps rms moves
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
about 200 small cursors would all have to line up. ``model_back_eye_mv`` is the worst-case
height at the slicer input at the best of the eight phases: the back-channel pulse less its
own ISI, the residual echo at the hybrid code with the least worst-case echo, and NEXT from
both neighbours.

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
plus the 25 ps of ``ckbuf4g`` from the block table, and the far end launches its back bits
at the start of each 2 GHz cycle, as in the lane.

Results
-------

Model figures from the model bench, ``python3 -m navduo.model``, run at each corner on the
blocks and model of commit 0dfa1f3 in its signoff run, with ``post_taps`` 2, the reset value
that the model gives the logic. The margins are estimates with 1 mV rms noise and 0.5 ps rms
jitter, and the eye heights are taken for 1024 compared bits without noise. The parameters in
``navduo/model/params`` were written by ``make model-params`` from the cells of the same commit.

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
``forward_margin_mv``             31.0        23.6        35.7
``wake_words``                    5           6           5
``model_forward_eye_mv``          85.7        70.3        98.8
``model_forward_eye_worst_mv``    64.7        50.7        73.8
``model_back_eye_mv``             42.3        41.8        28.2
best ``post_taps`` (its margin)   3 (32.7)    3 (25.6)    2 (35.7)
``hyb_code`` with least echo      15          11          18
worst-case echo at that code      8.8 mVpp    12.8 mVpp   26.5 mVpp
``phase_sel`` of the back eye     7           2           7
``echo_lag_ui``                   9           9           8
slicer trim step                  -2.30 mV    -2.42 mV    -2.34 mV
================================  ==========  ==========  ==========

A positive ``ofs_code`` lowers the slicer's threshold, so it raises the decisions, and a
higher ``hyb_code`` turns the residual echo from following the forward ones to opposing
them.

Agreement with the lane
-----------------------

The lane prints ``model_eye_error_pct``, the distance of ``model_forward_eye_mv`` from its
own ``forward_eye_mv`` as a share of the latter. Three tt lanes were taken apart for it,
each 1184 forward UI of which 1024 are compared. Two ran on the blocks of commit 96d9d27
with ``hyb_code`` 15, ``ofs_code`` 0 and ``phase_sel`` 1 fixed, and their model figures
come from this package's block benches on the same blocks. The third is the lane command,
``python3 -m navduo.lane``, on commit 51dbddf with the codes that the logic found on the
model (``hyb_code`` 16, ``ofs_code`` 0, ``phase_sel`` 1); it took 51 CPU minutes.

==================================================  ============  ============  ============
Figure at tt                                        96d9d27,      96d9d27,      51dbddf,
                                                    post 0        post 2        post 2
==================================================  ============  ============  ============
lane ``forward_eye_mv`` (transistors)               70.3 mV       75.2 mV       71.8 mV
lane ``bounce_vss_mvpp``, ``bounce_drv_mvpp``       160, 163      160, 163      159, 162
lane eye with the bounce of its own rails removed   87.8 mV       96.7 mV       93.5 mV
and with FEXT and the leak removed as well          98.2 mV       106.7 mV      104.0 mV
``model_forward_eye_mv`` (model)                    82.8 mV       91.3 mV       85.8 mV
``model_forward_eye_worst_mv`` (model)              57.6 mV       70.3 mV       64.8 mV
``model_eye_error_pct``                             17.8          21.4          19.5
==================================================  ============  ============  ============

The rails moved 160 mVpp against board ground while their difference moved 17 mVpp. A
least-squares pulse of 55 cursors fitted to the lane's far-end output leaves 6.0 to 6.1 mV
rms. The bounce, computed from the lane's own rails through the back termination and the
pad capacitor, FEXT and the leak take that down to 2.4 to 2.5 mV rms, with regression
gains of 1.14 to 1.17, 1.09 to 1.12 and 1.01 to 1.03 on the three. The supply network
driven by the lane's own bit sequences puts 4.1 to 4.2 mV rms of bounce at the far end
against 3.9 mV from the lane's rails, with a correlation of 0.94. The neighbours' line
currents give most of it (2.4 and 2.5 mV rms), then the slice's own data (2.1 mV) and its
forwarded clock (1.1 mV). The neighbours' supply currents give 0.2 mV each.

The model is still high by 12 to 16 mV, and most of the difference lies in the
transmitter's pulse. In the lane of commit 51dbddf the model's pulse peaks at 64.4 mV per
symbol at the far end against 60.9 mV in a fit to the lane, and its long-run swing is 71.8
against 69.6 mV. Three parts are known and left out of the model. The lane's rails sit 15
mV closer together than the benches' supply, which lowers the pulse by 1.5 % (the driver
bench at 0.685 V). The chain of measured current, pad network and fitted line peaks 2.6 %
above the ladder's own far end in the driver bench, of which the line's fit above 20 GHz
accounts for 0.6 %. The lane samples on the forwarded clock's crossings, which move by 2.3
ps rms with the same bounce, and that costs the lane 1.5 to 2.4 mV. Driving the
multiplexers' phases from ``ckbuf4g`` with the forwarded clock's load, or their data
through the serializer's 4-fin output inverters, left the average pulse within 0.7 % of the
bench's.

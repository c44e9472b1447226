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
block is loaded with its next stage. The whole set took 2.2 to 2.5 CPU minutes at tt and
ss and 2.9 at ff, where the slicer's runs fall back to a shorter step, on a loaded machine.

=====================  ===============================================================  ==========================================
Bench                  Circuit                                                          Parameters
=====================  ===============================================================  ==========================================
driver pulses          both ``mux4cml`` on bench phi pulses, both ``predrv``, the       ``driver_main_pulse_ma``,
                       driver and replica at ``post_taps`` 6, ``bias``, pad, hybrid     ``driver_post_pulse_ma``,
                       with filter, the committed ladder and the far end. One bit on   ``replica_*_pulse_ma`` (per segment),
                       the main multiplexer, later one on the post multiplexer          ``bench_far_end_mv``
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
=====================  ===============================================================  ==========================================

Currents are per segment and per bit of one against a background of zeros, so a
``post_taps`` of k gives the pad a current of (16 - k) times the main pulse plus k times the
post pulse one UI later. AC sweeps run from 10 MHz to 40 GHz. The transfers are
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

Pulses
------

With I_d and I_r the driver's and the replica's current spectra, H the filter, G the
hybrid's pad-path gain and Z the node impedance matrix, ``navduo.model.pulses`` gives

=====================  ============================================================
Pulse                  Spectrum
=====================  ============================================================
forward, far end       I_d Z(f_dq, n_dq), with the pad network without the driver
echo, slicer           (E_pad I_d + E_rep(code) I_r) H
back channel, slicer   I_far Z(n_dq, f_dq) G H, with the pad network with the driver
NEXT, slicer           I_nb Z(n_dq, n_nb1) G H
FEXT, far end          I_nb Z(f_dq, n_nb1)
back leak, far end     I_far (Z(f_dq, f_dq) - 25 ohm)
=====================  ============================================================

The driver's own output is part of its measured current, so its pad sees the pad network
without the driver. Between the measured codes the inverse of E_rep is interpolated
linearly in the code, as the replica load's conductance is. I_far is 1 mA with 60 ps edges
for 500 ps, and I_nb is 4 mA with 15 ps edges for one UI, so each is one symbol. The
inverse FFT runs on 2^17 points of 0.5 ps.

Statistical eye
---------------

A forward bit of one or zero is a symbol s of +1 or -1 that sends half the pulse, so the
sample at phase t is c_0 s_0 + sum c_k s_k + n, with c_k = p(t + k UI) / 2 for k from -4 to
64. The threshold is the mean level. The interference of the other cursors, of both
neighbours through FEXT and of the back channel's leak is the convolution of their
two-point distributions on a grid of 50 uV, and Gaussian noise of 1 mV rms is convolved
in. Sampling jitter of 0.5 ps rms moves every cursor along its own slope at once, so the
eye at a phase is the Gaussian mixture of the eyes at the phases around it.

``forward_margin_mv`` is the distance from the threshold to the nearer 1e-12 contour at the
best phase, where each symbol's own error probability reaches 1e-12 (7.034 sigma for noise
alone). ``model_forward_eye_mv`` is the eye height at the far-end hybrid output with the
worst-case ISI and no noise, 2 (c_0 - sum |c_k|), the figure that the lane's
``forward_eye_mv`` is compared with. ``model_back_eye_mv`` is the worst-case height at the
slicer input at the best of the eight phases: the back-channel pulse less its own ISI, the
residual echo at the hybrid code with the least worst-case echo, and NEXT from both
neighbours.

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

Model figures from ``signoff sim signoff/navduo.toml model`` at each corner with
``post_taps`` 2, the reset value that the model gives the logic. They are estimates with
1 mV rms noise and 0.5 ps rms jitter, built on block benches on the transistors, so no bit
count applies.

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
``forward_margin_mv``             42.6        40.8        44.2
``wake_words``                    5           5           5
``model_forward_eye_mv``          112.1       106.8       117.2
``model_back_eye_mv``             37.7        20.3        28.4
best ``post_taps`` (its margin)   2 (42.6)    2 (40.8)    1 (45.0)
``hyb_code`` with least echo      16          11          19
worst-case echo at that code      9.3 mVpp    7.0 mVpp    29.3 mVpp
``phase_sel`` of the back eye     1           2           7
``echo_lag_ui``                   9           9           8
slicer trim step                  -2.30 mV    -2.42 mV    -2.34 mV
================================  ==========  ==========  ==========

A positive ``ofs_code`` lowers the slicer's threshold, so it raises the decisions, and a
higher ``hyb_code`` turns the residual echo from following the forward ones to opposing
them.

The model's forward eye leaves out the bounce of the slice's rails against board ground,
which the review of the first transistor lane found as a 44 mVpp residual at the far end
at ss. Until that bounce is lowered, the lane's forward eye can be expected to fall below
``model_forward_eye_mv`` by about that much.

Wire loads
==========

Nothing analog is drawn on ASAP7, so the slice carries estimated wire loads
in place of extracted ones. Every internal net of every block has a
capacitor of ``cwire`` to ground, 0.15 fF times ``cscale`` times
``wireload``, and ``wireload`` is 1 in every bench of the sign-off. This page
reports how the slice's margins move when every wire load doubles.

``make wireload`` (``bench/wireload.py``) sets ``wireload`` to 2 at tt, ss
and ff. At each corner it runs the lane twice at the doubled load: once on
the codes that the logic finds again on block benches at the doubled load,
and once on the codes that it finds at the normal load, so that the pair
shows what retraining buys. It then runs the model's block benches at the
normal load, doubles one group of them at a time, and sweeps the wire load
of all of them from 0.5 to 3. ``--normal`` adds the lanes at the normal
load.

Runs
----

The doubled-load lanes and the model runs come from one ``make wireload``
of commit f76a5cb with ``JOBS=7``. The normal-load lanes are the same lane
on the same tree at ``wireload`` 1, run beside it. The group study with
the back-channel eye was run again with ``bench/wireload.py --study`` on
commit b95b00f, whose block benches and circuits are those of f76a5cb.
These runs predate the bias block, filter loads, capture rule and model
timing of commit 620acba and were not run again on them. In particular the
model's back-channel eye in these tables is the earlier worst-case figure
(now ``model_back_eye_worst_mv``), taken at the eight phase instants, and its
forward figures place the data 25 ps after the neighbours' origin instead of
the measured ckbuf4g delay. Every lane is the whole slice as transistors
with 1184 forward UI sent, 1024 forward and 128 back-channel bits compared. Model figures are
estimates from the statistical eye with 1 mV rms Gaussian noise and 0.5 ps
rms Gaussian jitter, on block parameters measured on the transistors.

In these runs the neighbours' line and supply currents are PWL sources,
as they were at f76a5cb. The signoff run of later commits sets them as B
sources, which moves a tt lane by 0.27 mV of forward eye and 0.06 mVpp of
ripple (design notes, Lane), so the sign-off's normal-load figures in the
README differ from the normal-load column here by about that much.

Lanes
-----

The logic found the same codes at both loads at every corner (hyb, ofs,
phase, post of 16, 0, 1, 2 at tt, 12, 0, 2, 2 at ss and 20, 0, 0, 2 at
ff). The two doubled-load lanes of each corner therefore ran the same deck
and gave the same figures, and retraining buys nothing at twice the wire
load. Only the model's margin differs between them, because each lane
prints the model of the load that it trained at.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt normal
     - tt doubled
     - tt change
     - ss normal
     - ss doubled
     - ss change
     - ff normal
     - ff doubled
     - ff change
   * - forward eye (mV)
     - 76.4
     - 81.4
     - +5.0
     - 86.2
     - 86.4
     - +0.2
     - 93.3
     - 91.7
     - -1.6
   * - forward eye (UI)
     - 0.72
     - 0.75
     - +0.03
     - 0.78
     - 0.81
     - +0.03
     - 0.75
     - 0.75
     - +0.00
   * - back-channel eye (mV)
     - 66.4
     - 66.7
     - +0.4
     - 63.7
     - 63.3
     - -0.4
     - 52.1
     - 51.2
     - -0.9
   * - back-channel eye (UI)
     - 0.85
     - 0.85
     - +0.00
     - 0.81
     - 0.81
     - +0.00
     - 0.84
     - 0.84
     - +0.00
   * - back-channel opening at the slicer clock (mV)
     - 66.4
     - 66.8
     - +0.4
     - 62.4
     - 58.3
     - -4.1
     - 52.0
     - 51.1
     - -0.9
   * - model forward margin at 1e-12 (mV)
     - 31.02
     - 30.87
     - -0.14
     - 23.60
     - 23.53
     - -0.07
     - 35.69
     - 35.59
     - -0.10
   * - ripple on vdd_drv (mVpp)
     - 18.3
     - 18.4
     - +0.1
     - 19.5
     - 19.5
     - +0.0
     - 17.3
     - 17.2
     - -0.1
   * - bounce against board ground (mVpp)
     - 163
     - 159
     - -4
     - 148
     - 144
     - -3
     - 171
     - 171
     - -0
   * - energy (pJ/b)
     - 0.919
     - 0.921
     - +0.002
     - 0.764
     - 0.766
     - +0.002
     - 1.132
     - 1.134
     - +0.002
   * - errors, forward and back
     - 0 / 0
     - 0 / 0
     - 
     - 0 / 0
     - 0 / 0
     - 
     - 0 / 0
     - 0 / 0
     - 

Every binding row holds at the doubled load at every corner, with no error
in 1024 forward and 128 back-channel bits, and both stretch rows hold too
(0.921 pJ/b at tt, a back-channel eye of at least 51.2 mV). The forward
eye moves by +5.0, +0.2 and -1.6 mV at tt, ss and ff. The gain at tt is
larger than the model's own change (-0.14 mV of margin) and its cause was
not traced; the lane's slots are timed from the forwarded clock's
crossings, whose path carries wire loads of its own. The back-channel eye
moves by 0.9 mV at most, but its opening at the slicer's own clock falls
4.1 mV at ss, where the longer clock path moves the sampling instant off
the eye's centre at the phase that the logic chose, the same at both loads.
Ripple moves by 0.1 mVpp, the bounce falls 3 to 4 mVpp, and the energy
rises 0.002 pJ/b at every corner.

Blocks one at a time
--------------------

The table gives the model's forward margin at 1e-12 and its back-channel
eye with one group of block benches at twice its wire load and every other
group at the normal load, as the change against the normal load in mV.
The groups are the driver (``mux4cml``, ``predrv`` and the driver
cells), the networks (pad, replica and hybrid),
the filter, the bias settling, the slicer (offset, trim and noise) and the
slicer's clock path (``ckbuf2g`` and ``phmux``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Normal load
     - driver
     - networks
     - filter
     - bias
     - slicer
     - clock
   * - tt
     - forward margin
     - 31.02
     - -0.14
     - -0.01
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - tt
     - back-channel eye
     - 38.25
     - -0.11
     - -2.44
     - -0.16
     - +0.00
     - +0.00
     - +3.69
   * - ss
     - forward margin
     - 23.60
     - -0.07
     - -0.01
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - ss
     - back-channel eye
     - 39.76
     - +0.36
     - -1.40
     - +0.14
     - +0.00
     - +0.00
     - +1.01
   * - ff
     - forward margin
     - 35.69
     - -0.09
     - -0.01
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - ff
     - back-channel eye
     - 22.86
     - -0.08
     - -1.96
     - -0.13
     - +0.00
     - +0.00
     - +1.22

The driver loses the most forward margin, 0.07 to 0.14 mV. The hybrid's
networks lose the most back-channel eye, 1.4 to 2.4 mV, because the extra
capacitance on the replica and hybrid nodes moves their match away from
the pad's. The slicer's clock path gains back-channel eye at every corner,
because its longer delay moves the sampling instant toward the centre of
the model's eye at the phase that the model picks. The bias and slicer
groups move neither figure.

Margin against wire load
------------------------

The model's forward margin at 1e-12 in mV against the wire load of every block bench. The
points at 1 come from the group study's normal run and those at 2 from the doubled-load lanes'
own models.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.5
     - 1
     - 1.5
     - 2
     - 3
   * - tt
     - 31.09
     - 31.02
     - 30.95
     - 30.87
     - 30.73
   * - ss
     - 23.64
     - 23.60
     - 23.57
     - 23.53
     - 23.47
   * - ff
     - 35.74
     - 35.69
     - 35.64
     - 35.59
     - 35.48

The margin falls by 0.07 to 0.15 mV for each nominal wire load added, against 8.6 mV of room
above the 15 mV limit at ss.

.. image:: img/wire_load_margin.png

The plot is drawn by ``make wireload`` from the same runs.

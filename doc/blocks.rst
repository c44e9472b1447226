Blocks and ports
================

Every block is one subcircuit in ``spice/NAME.sp``. The decks define three
global parameters that every block uses: ``rscale`` and ``cscale`` scale every
resistor and capacitor with the corner, and ``cwire`` (0.15 fF times
``cscale``, doubled in the wire-load runs) is placed from every internal net of
a block to ``vss``. Devices are the kit's BSIM-CMG FinFETs, ``nmos_lvt``,
``pmos_lvt``, ``nmos_rvt``, ``pmos_rvt``, ``nmos_slvt`` or ``pmos_slvt`` with
``l=20n`` and an integer ``nfin``. Instance names start with ``n`` because the
kit's models are OSDI devices. Bulk pins go to the rail of the device type.

Leaf blocks are the signoff cells. The levels above them (``ser8to4``,
``driver``, ``slice``) are included by the decks.

Supply domains
--------------

================  ==========================================================
Supply            Blocks
================  ==========================================================
``vdd_drv``       driver, replica, fwdclk, both pre-drivers, the hybrid's
                  replica load
``vdd_dig``       ckbuf2g, ckbuf4g, ser8to4, phmux, both mux4cml, bias, lpf,
                  slicer
``vss``           one ground for the slice
================  ==========================================================

Signal conventions
------------------

The forward unit interval is 62.5 ps. A forward bit of one puts ``pad_dq``
high, at ``vdd_drv``, and a zero pulls it 200 mV lower. Differential CML pairs
are named ``outp`` and ``outn``, and ``outp`` is the high side for a one.
CMOS signals swing rail to rail. Bias lines (``vb_*``) are NMOS gate voltages,
and a disabled line sits at ``vss``. The back-channel line ``vb_bc`` is the gate
of a diode-connected ``nmos_lvt`` with ``nfin=4`` carrying 25 uA at tt from a
constant-gm reference, so that the filter's gm tracks its resistors. Every
forward line is set by a replica loop in the bias block. A branch copies one
tail stack at a fraction of its fins, with its pair drain at the block's low
output level, and the loop holds that branch's load drop at the swing
reference, so the tail carries its design current at its own drain voltage.
There are three loops (``mux4cml`` with the forwarded clock's buffer,
``predrv`` and ``drvcell``), and each enabled line copies its loop's master
diode.

Ports
-----

Port orders are those of the ``.subckt`` lines below. Buses are written with
the index appended (``d0`` to ``d7``), and bit 0 is the least significant.

==========  ===================================================================  ======================================
Block       Ports                                                                Note
==========  ===================================================================  ======================================
ckbuf2g     ``in0..in7 ck0..ck7 ck_dig vdd vss``                                 in-to-ck delay about 25 ps at tt
ckbuf4g     ``in0..in3 phi0..phi3 ck0..ck3 vdd vss``                             ``phi_m = ck_m and not ck_(m+1)``;
                                                                                 in-to-phi rise about 25 ps at tt
mux2latch   ``a b ck out outb vdd vss``                                          A while ``ck`` is low, B while high
ser8to4     ``d0..d7 ck0..ck7 s0..s3 sb0..sb3 vdd vss``                          ``ck``-edge to ``s`` delay 62 ps
                                                                                 (1 UI) at tt
mux4cml     ``d0..d3 db0..db3 p0..p3 vb outp outn vdd vss``                      segment k passes ``d_k`` while ``p_k``
                                                                                 is high
predrv      ``inp inn vb outp outn vdd vss``                                     non-inverting
drvcell     ``mp mn pp pn en_m en_p vb pad dum vss`` with ``size``               ``size=4`` gives 0.5 mA
driver      ``mp mn pp pn tap2 tap1 tap0 vb0 vb1 vb2 vb3 pad dum vdd vss``       16 cells; cells 4g to 4g+3 on ``vb_g``
            with ``size``
hybrid      ``pad rep h4 h3 h2 h1 h0 vdd vref outp outn vss``                    ``vdd`` is ``vdd_drv``; outputs are
                                                                                 ac-coupled and biased from ``vdd``,
                                                                                 ``vref`` is not used
lpf         ``inp inn vb outp outn vdd vss``                                     gain 2, f0 1.2 GHz
slicer      ``inp inn clk o5 o4 o3 o2 o1 o0 out vdd vss`` with                   ``o5`` is the sign of the trim;
            ``dv_<device>``                                                      ``out`` is high for ``inp > inn``;
                                                                                 ``dv_<device>`` sets ``delvtrand``
phmux       ``ck0..ck7 s2 s1 s0 out vdd vss``                                    selects ``ck_sel``
bias        ``vref en_fc0..en_fc3 en_ck en_bc vb_fc0..vb_fc3 vb_pre vb_ck        ``vb_pre`` and ``vb_mux`` follow
            vb_bc vb_mux vb_ckbuf vdd vss``                                      ``en_fc0``, ``vb_ckbuf`` follows
                                                                                 ``en_ck``
fwdclk      ``ckp ckn vb vbuf pad vdd vss``                                      CML buffer on ``vbuf`` and a
                                                                                 ``drvcell`` of ``size=32`` (4 mA)
                                                                                 on ``vb``
pad         ``p vdd vss``                                                        150 fF with its ESD devices
decap       ``top bot`` with ``c``                                               damped on-die decoupling of ``c``
                                                                                 in all (324 pF and 54 pF)
==========  ===================================================================  ======================================

Top level
---------

``slice`` connects the blocks as in the architecture and holds the driver's
terminations: 50 ohm from ``pad_dq`` to ``vdd_drv``, and the dummy loads of the
driver (25 ohm) and of the replica (100 ohm) to ``vdd_drv``. Its ports are:

===================================  ======  ==============================================
Port                                 Dir     Meaning
===================================  ======  ==============================================
``vdd_drv``, ``vdd_dig``, ``vss``    supply  0.7 V
``vref``                             in      0.35 V reference
``ck2g_in0..7``                      in      2 GHz phases, phase k rises at k UI
``ck4g_in0..3``                      in      4 GHz phases, phase m rises at m UI
``d2g0..7``                          in      word bits, ``d2g_k`` is sent at UI k of eight
``en_fc0..3``, ``en_ck``, ``en_bc``  in      forward groups, forwarded clock, back channel
``post2..0``                         in      post-cursor segments, 0 to 6
``hyb4..0``                          in      hybrid trim, 16 is nominal
``ofs5..0``                          in      slicer trim, ``ofs5`` is the sign
``sel2..0``                          in      slicer clock phase
``ck2g_dig``                         out     2 GHz phase 0 for the logic
``bc_dec``                           out     back-channel decision
``pad_dq``, ``pad_ck``               bump    data and forwarded clock
===================================  ======  ==============================================

Bias block
----------

``bias`` holds a swing reference, three replica loops for the forward lines
and a constant-gm reference for the back channel. The swing reference puts
``swing`` at ``vdd`` less 0.2 V times vref/0.35 V, so every forward swing
follows vref over an on-die resistor. Each replica loop holds its replica's
load tap at ``swing`` with a two-stage amplifier and drives its master PMOS
and diode. Every enabled forward line copies its loop's master through a
gate-switched 8-fin ``pmos_slvt``, and a disabled line is pulled to ``vss``.

The constant-gm reference sets ``vb_bc`` and the bias of the loop
amplifiers. Its current through ``rgm`` is about n Vt ln 8 / ``rgm``
(2.7 uA at tt), so the filter's gm follows its resistors. ``nmbc`` copies the
reference at eight times into the line diode ``ndbc``, which sets every
filter tail at 6.25 uA per fin, and ``nbiasp`` copies it into ``nbiasn``,
the diode of the loop amplifiers' tails (about 1.7 uA). The pair and both
PMOS mirrors run in weak inversion on many fins to keep their threshold
offsets off the line. The mirrors are rvt, which sits less deep in weak
inversion than lvt at this current, so their drain voltages move the mirror
ratios less over the corners. ``ngmsu`` starts the reference from its
zero-current state. Once the reference runs, ``ngmsuoff`` sinks about eight
times the pull-up current of ``rgmsu``, so ``gmsu`` sits a few millivolts
above ``vss`` and the start-up device sees a negative gate-source voltage.

============  =============  ==================  =======================================
Device        Type           Fins or value       Role
============  =============  ==================  =======================================
``ngma``      ``nmos_slvt``  128                 reference pair, diode side
``ngmb``      ``nmos_slvt``  1024                reference pair, degenerated side
``rgm``                      27.3 kohm x rscale  sets the reference current
``ngmpa``     ``pmos_rvt``   64                  reference mirror
``ngmpb``     ``pmos_rvt``   64                  reference mirror, diode on ``gmp``
``rgmsu``                    1.5 Mohm x rscale   start-up pull-up, about 0.5 uA
``ngmsuoff``  ``nmos_slvt``  128                 turns the start-up off
``ngmsu``     ``nmos_rvt``   1                   start-up device
``nmbc``      ``pmos_rvt``   512                 line mirror, gate switched by ``en_bc``
``ndbc``      ``nmos_lvt``   4                   line diode on ``vb_bc``, 25 uA at tt
``cdbc``                     200 fF x cscale     line decoupling
``nbiasp``    ``pmos_rvt``   32                  loop amplifiers' bias
``nbiasn``    ``nmos_lvt``   1                   loop amplifiers' bias diode
============  =============  ==================  =======================================

The block draws 168.5, 168.4 and 195.5 uA at tt, ss and ff with every line
enabled (``make tails``), against a budget of 0.2 mA.

Back-channel filter
-------------------

``lpf`` is a biquad of two integrators in a loop, behind an input pole of
1.5 kohm and 15 fF near 5 GHz that adds rejection at 8 GHz. Every tail sits
on ``vb`` (``vb_bc``) at the line diode's 6.25 uA per fin. Each integrator
loads its pair with resistors to ``vdd``, which carry most of the current,
beside PMOS loads driven by the stage's own common-mode amplifier against a
divider at 105/159 of ``vdd`` (``ref``, 0.66 vdd). The second stage's load
is tapped at 0.45 of its swing (``fbp``, ``fbn``), and the feedback pair
takes its gates from the tap. The input and feedback pairs have equal fins
on equal tails and run in weak inversion, so their gm match at every corner
and the DC gain is 1/0.45 times a loop term of 0.87 to 0.94, independent of
the resistor corner. Each integrating capacitance is split 40/60 between a
capacitor and ``nmos_lvt`` gate capacitance, which moves against ``cscale``
over the corners and keeps the total within a few percent.

========================  =============  =====================  =============================================
Device                    Type           Fins or value          Role
========================  =============  =====================  =============================================
``rina``, ``rinb``                       1.5 kohm x rscale      input pole with ``cina`` and ``cinb`` (15 fF)
``ntail1``                ``nmos_lvt``   14                     first integrator tail, about 84 uA
``n1a``, ``n1b``          ``nmos_lvt``   126                    first integrator pair
``nl1a``, ``nl1b``        ``pmos_lvt``   40                     first stage PMOS loads
``r1a``, ``r1b``                         4.2 kohm x rscale      first stage loads
``c1a``, ``c1b``                         203.4 fF x cscale      with ``nmc1a`` and ``nmc1b`` (4947 fins)
``ntail2``                ``nmos_lvt``   17                     second integrator tail, about 0.1 mA
``n2a``, ``n2b``          ``nmos_slvt``  66                     second integrator pair
``nl2a``, ``nl2b``        ``pmos_lvt``   16                     second stage PMOS loads
``r2a``, ``r2b``                         2.498 kohm x rscale    load above the tap
``r2c``, ``r2d``                         3.053 kohm x rscale    load below the tap
``c2a``, ``c2b``                         13.6 fF x cscale       with ``nmc2a`` and ``nmc2b`` (330 fins)
``ntailf``                ``nmos_lvt``   14                     feedback tail
``nfa``, ``nfb``          ``nmos_rvt``   126                    feedback pair, gates on the tap
``ntailc1``, ``ntailc2``  ``nmos_lvt``   2                      common-mode amplifier tails
``nc1a`` to ``nc2b``      ``nmos_lvt``   12                     common-mode amplifier pairs
``nd1a`` to ``nd2b``      ``pmos_lvt``   8                      common-mode amplifier mirrors
``cx1``, ``cx2``                         50 fF x cscale         common-mode loop poles
``rref1``, ``rref2``                     54, 105 kohm x rscale  common-mode reference divider
========================  =============  =====================  =============================================

The second stage's PMOS loads have 16 fins because at ss the resistors carry
less and each load must supply about 17 uA (8 uA at tt). With 16 fins
``x2`` stays near 0.42 V there and ``nc2b`` of the common-mode amplifier
stays saturated, so the output common mode holds within 1.4 mV of ``ref``
at tt, ss and ff (``make tails``). The filter draws 0.300, 0.318 and
0.363 mA at tt, ss and ff (``r8_lpf``).

On-die capacitance
------------------

The slice carries 464 pF on die at tt, and the two decoupling blocks hold 378 pF
of it. The table lists every capacitor and MOS capacitor of ``spice/*.sp`` as
``slice`` places them, with ``cscale`` at 1. Capacitor values are summed from the
netlists. The filter's gate capacitors (``nmc1a``, ``nmc1b``, ``nmc2a`` and
``nmc2b``, 10554 fins of ``nmos_lvt`` in all) are counted at 0.0617 fF per fin,
the gate capacitance at 0.5 V from an ac run of one 100-fin device on the tt
models at 100 MHz.

Areas are at 12.5 fF/µm², the density of the kit's own decoupling cell
``DECAPx10_ASAP7_75t_L``. Its 30 fins of ``nmos_lvt`` and 30 fins of ``pmos_lvt``,
both on at 0.7 V, give 4.02 fF (0.0667 and 0.0672 fF per fin in the same ac run)
in an outline of 1.188 µm by 0.27 µm, and the outline includes the cell's
spacing, so a tiled array reaches that density. The kit has no MIM or MOM
device, so the linear capacitors of the hybrid, the filter, the bias block and
the slicer are given the same density. A finger capacitor in the lower metals
would need more area than that, so their areas are lower bounds. The pad
capacitance and the wire loads are parasitics and take no area of their own.

================================  ============  ================  ==========  ==========
Block                             Capacitors    MOS capacitors    Total       Area
================================  ============  ================  ==========  ==========
``decap`` on ``vdd_drv``          324 pF                          324 pF      25870 µm²
``decap`` on ``vdd_dig``          54 pF                           54 pF       4310 µm²
``hybrid``                        82.56 pF                        82.56 pF    6590 µm²
``bias``                          1.80 pF                         1.80 pF     144 µm²
``lpf``                           0.614 pF      0.652 pF          1.266 pF    101 µm²
``slicer``                        0.042 pF                        0.042 pF    3 µm²
``ckbuf4g``                       0.040 pF                        0.040 pF    3 µm²
drawn capacitance                 463.06 pF     0.652 pF          463.71 pF   37030 µm²
``pad`` (two)                     0.298 pF                        0.298 pF
wire loads (574 of ``cwire``)     0.086 pF                        0.086 pF
slice                                                             464.10 pF
================================  ============  ================  ==========  ==========

The hybrid's 82.56 pF is the 80 pF of its replica supply filter (``crep``) and
2.56 pF of coupling and shaping capacitors.

# Navduo

Navduo is one slice of a single-ended simultaneous bidirectional die-to-die link on the ASAP7 predictive FinFET kit at 0.7 V. The near end sends 16 Gb/s NRZ to the host and receives a 2 Gb/s NRZ back channel on the same bump. Isolation comes without an echo canceller: a quarter-scale replica driver and a resistive hybrid take the slice's own forward signal out of the back-channel path, and a two-pole active low-pass filter removes what the hybrid leaves before a StrongARM slicer. The 4 GHz clock is forwarded on its own bump.

Every block of the slice is a hand-written SPICE subcircuit on the kit's BSIM-CMG devices. Resistors and capacitors are ideal and follow the corner's spread. The lane bench runs the whole slice as transistors with its package, the 12 mm channel with two coupled neighbours, and a bench model of the far end.

## Block diagram

```
 d2g[7:0] ─► ser8to4 ─s4[3:0]─┬► mux4cml main ─► predrv ─┬► driver, 16 cells ─► pad_dq ═ 12 mm line ═ far end
  2 Gb/s      ▲ ck2g[7:0]      └► mux4cml post ─► predrv ─┤                          ▲ two neighbour lines
                                   ▲ phi[3:0] ◄ ckbuf4g   └► replica, 16 cells ─► hybrid ◄─ pad_dq
 bc_dec ◄─ slicer ◄─ lpf ◄─ ac coupling ◄─────────────────────────── (pad_dq, shaped replica)
              ▲ phmux ◄ ckbuf2g ◄ ck2g_in[7:0]
                               ckbuf4g ─► fwdclk ─► pad_ck ═ clock line ═ far end
```

Ports, supply domains and signal conventions of every block are listed in [doc/blocks.rst](doc/blocks.rst).

## Results

The figures below come from the `signoff run` that `.ci/run` made on a clean clone of commit 58dafbf on 2026-12-21, and the [datasheet](doc/datasheet.rst) gives each of them with its run, its source and the bits simulated, together with idle power, wake, the forward bathtub, the training trace and the routed logic. Transistor figures come from the lane bench (`python3 -m navduo.lane`): at each corner it first runs the block benches and the statistical model, then the logic's bring-up in Icarus against that model, and then the whole slice as transistors on the codes that the logic found. Each lane simulates 1184 forward UI of PRBS31 (74 ns) with the back channel sending PRBS7 at 2 Gb/s and the neighbours switching, and compares the last 1024 forward bits and the 128 back-channel bits inside them, the back-channel decisions taken on the ck2g_dig edge that the logic captures on. A run this short proves no low error rate, and ngspice adds no device noise in a transient. Model figures are estimates from the statistical eye with 1 mV rms Gaussian noise and 0.5 ps rms Gaussian jitter, on block parameters measured on the transistors at the same corner. The column at twice the wire load comes from `make wireload` of commit f76a5cb ([doc/wire_loads.rst](doc/wire_loads.rst)), a design before the bias block and filter loads of 620acba, and was not run again.

| Figure | Source | Limit | tt | ss | ff | Twice the wire load (f76a5cb): tt, ss, ff |
|---|---|---|---|---|---|---|
| forward errors / bits compared | transistors | 0 | 0 / 1024 | 0 / 1024 | 0 / 1024 | 0, 0, 0 of 1024 |
| back-channel errors / bits compared | transistors | 0 | 0 / 128 | 0 / 128 | 0 / 128 | 0, 0, 0 of 128 |
| forward eye at the far-end hybrid output, 1024 bits | transistors | 50 mV and 0.55 UI at ss | 75.8 mV, 0.75 UI | 86.1 mV, 0.78 UI | 93.1 mV, 0.75 UI | 81.4, 86.4, 91.7 mV |
| back-channel eye at the slicer input, 128 bits | transistors | 30 mV and 0.5 UI (stretch 45 mV) | 66.2 mV, 0.85 UI | 66.1 mV, 0.82 UI | 51.6 mV, 0.85 UI | 66.7, 63.3, 51.2 mV |
| back-channel opening at the slicer clock (not a row) | transistors |  | 66.0 mV | 64.2 mV | 51.6 mV | |
| bc_dec valid to the logic's capture edge, less setup (not a row) | transistors |  | 313.4 ps | 258.8 ps | 406.8 ps | |
| ripple on vdd_drv, neighbours switching | transistors | 25 mVpp | 18.2 mVpp | 19.4 mVpp | 17.1 mVpp | |
| rail bounce against board ground (not a row) | transistors |  | 162 mVpp | 147 mVpp | 171 mVpp | |
| energy per forward bit, slice and far-end terminations | transistors | 1.6 pJ/b at tt (stretch 1.0) | 0.918 pJ/b | 0.763 pJ/b | 1.131 pJ/b | |
| energy per forward bit, slice supplies only | transistors |  | 0.793 pJ/b | 0.652 pJ/b | 0.992 pJ/b | |
| forward margin at BER 1e-12 | model | 15 mV | 33.9 mV | 38.6 mV | 32.1 mV | 30.9, 23.5, 35.6 mV |
| words from leaving idle to error-free | model | 32 words | 5 | 5 | 5 | |
| forward eye over 1024 bits, model against lane | model | within 20 % | 90.5 mV, 19.3 % | 95.3 mV, 10.7 % | 92.1 mV, 1.1 % | |
| forward eye at the neighbours' worst alignment over one UI (not a row) | model |  | 82.2 mV | 71.1 mV | 92.1 mV | |
| back-channel eye, model against lane (not a row) | model |  | 67.0 mV, 1.3 % | 70.4 mV, 6.6 % | 53.1 mV, 2.9 % | |
| slicer offset after trim, worst of 30 seeds | transistors | 10 mV | 3.66 mV, 0 seeds at a code limit | 4.66 mV, 0 seeds at a code limit | 3.99 mV, 0 seeds at a code limit | |
| start-up current of the bias reference, worst of 30 seeds and three starts (project's row) | transistors | 1 % of the reference | 0.0001 % | 0.0034 % | 0.0000 % | |
| slicer decision to capture edge, less setup, worst of 8 phases, 1 and 30 mV (project's row) | transistors | above 0 ps | 138.2 ps | 65.4 ps | 184.8 ps | |
| codes found by the logic: hyb, ofs, phase, post | model and logic |  | 16, +0, 1, 2 | 12, +0, 1, 2 | 20, +0, 0, 2 | the same |
| post tap adapted over the back channel and its forward margin, 12 mm (not a row) | model and logic |  | 2, 33.9 mV | 2, 38.6 mV | 2, 32.1 mV | |
| the same on the model's 6 mm and 18 mm lines (not a row) | model |  | 1, 50.2 mV; 2, 18.0 mV | 1, 53.5 mV; 3, 21.6 mV | 1, 58.1 mV; 2, 17.3 mV | |
| logic's setup and hold slack, slow library (SS, 0.63 V, 100 °C), 5 % derate | routed logic, OpenROAD | 0 ns | setup 0.045 ns, hold 0.040 ns | run once | run once | |
| logic's setup and hold slack, fast library (FF, 0.77 V, 25 °C), 5 % derate | routed logic, OpenROAD | 0 ns | setup 0.123 ns, hold 0.015 ns | run once | run once | |
| detailed-routing violations, derate read back from the timing | routed logic, OpenROAD | 0, 5 % | 0, 5.0 % | run once | run once | |

Every binding row of the lane is met at tt, ss and ff on the codes that the logic found, the project's two rows are met, and the logic's six rows are met by the routed logic. The logic now adapts the forward post tap itself from eye figures that the far end returns over the back channel, and on the 12 mm line it keeps the register value 2 at every corner, so the lanes run on the same codes as before; the model's 6 mm line moves the tap to 1 (datasheet, section Forward tap adaptation). The model places the forward data against the neighbours' bits and supply spikes by ckbuf4g's delay measured at the corner (32.9, 40.3 and 28.7 ps), and its forward eye differs from the lane's by 19.3 % at tt, 10.7 % at ss and 1.1 % at ff, with the rest of the difference explained in [doc/model.rst](doc/model.rst). The model's back-channel eye is the opening at the tail that the lane's 128 compared bits reach, and the lane prints its difference as model_back_eye_error_pct. The lane prints the rail bounce against board ground as bounce_mvpp, finding L11. Both stretch rows are met: 0.918 pJ/b at tt against 1.0 pJ/b, and a back-channel eye of at least 51.6 mV against 45 mV at every corner. Rows and parts that are not met or not built stand in `signoff/pending`.

The slicer offset is the worst of 30 fixed mismatch seeds (delvtrand with sigma 30 mV/√nfin on every transistor of hybrid, filter, slicer and bias block) after the logic's offset search, measured with the forward signal on. The same bench prints the filter's gain, f0 and first tail current of every seed. The bias bench (`bench/bias.py`) starts the bias block's constant-gm reference with the filter on its line from a zero state and from a 10 ns supply ramp in each of 30 seeds, and the nominal block from a 1 µs ramp, and holds the start-up device's current under 1 % of the reference (the project's row bias_startup). The capture bench (`bench/capture.py`) times the slicer's decision against the logic's capture edge on ck2g_dig at all eight phases with inputs of 1 and 30 mV, less the setup time of the kit's capture flip-flop (the project's row back_capture_margin). The logic's testbench (`python3 -m navduo.logicbench`, cocotb on Icarus against the link model of each corner) ran 27 cases with 0 failures, nine of them on the tap adaptation, and its reset test found 0 unknown outputs.

![Eyes of the lane at tt](doc/img/lane_eyes_tt.png)

![Eyes of the lane at ss](doc/img/lane_eyes_ss.png)

The eyes above come from the tt and ss lanes of the signoff run of commit 5ccf239, whose slice, lane deck and codes are those of b92e50a (transistors, on the logic's codes 16, +0, 1, 2 and 12, +0, 2, 2, with 1024 forward and 128 back-channel bits compared each), both plotted by `python3 -m navduo.plots eyes RAW PNG` and not drawn again for the bias block and filter loads of 620acba; the channel's loss and NEXT below come from `python3 -m navduo.plots channel PNG` on the per-unit-length model that also generates the ladder.

![Channel loss and NEXT](doc/img/channel.png)

The design-review runs and their figures are in [doc/design_review.rst](doc/design_review.rst), and the failures met while designing are in [doc/design_notes.rst](doc/design_notes.rst).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gathers the slice's ports, registers and operating conditions with every figure by corner, each with its run, its source and the bits simulated.

The logic's rows come from the bench `flow` of the same run (`flow/flow.py`), which takes the logic through the kit's stock OpenROAD-flow-scripts flow on asap7 from synthesis to detailed routing and its final report, timed at the slow and fast libraries in one run. The planted derate slip is caught by the flow script's own synthesis-only read-back (`python3 flow/flow.py --derate-only`), which prints derate_pct and fails unless the derate is 5 %, so the whole flow runs once in CI. The picture of the routed logic below was drawn by `flow/draw.py` from the GDS of a run of `flow/flow.py` on two threads of the same logic, with the frame receiver and the tap adaptation (9042 cells on 1077 µm², against 6212 on 722 µm² before them).

![Routed logic, metals M2 to M7](doc/img/routed_logic.png)

## Sign-off

`signoff` is a tool the project needs: it judges the benches against the specification's limits, which sit in `signoff/navduo.limits.toml`, an unchanged copy of the locked file. Only `SIGNOFF PASS`, its last line, is signed off. Rows and parts that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.

The project needs ngspice 45 with the OSDI BSIM-CMG models of the kit under `$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang for `make rtl-lint`, OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME` (with openroad and yosys on the PATH) for the logic's flow, KLayout's Python module in `$PYTHON_EXE` for the picture of the routed logic, Python 3.11, and `signoff` on the PATH. The flow's `make lvs` fails as installed, so the logic's layout has no LVS, and the flow stops at its own final report. The Python packages (NumPy, SciPy, scikit-rf, matplotlib, pytest, cocotb) are installed into `build/venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make lane` | the lane at tt (`CORNER=ss` or `ff` for the others): block benches, model, the logic's training, then the transistor deck |
| `make model`, `make slicer`, `make bias`, `make capture`, `make logic` | the model bench, the slicer's mismatch bench, the bias block's start-up bench, the back-channel capture bench and the logic's testbench, as the sign-off runs them |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list, as CI does |
| `make review` | the design-review runs at tt (`make r7_hybrid` for one of them) |
| `make tails` | every tail's current against its design current at one corner |
| `make crossed` | each block's short bench and the model bench at the crossed corners (slow and cold, fast and hot at low supply, passives against devices, vref at plus and minus 3 %) |
| `make rtl-lint` | the logic through Icarus and a Yosys synthesis, failing on a latch |
| `make model-params` | regenerates `navduo/model/params/*.json`, the block parameters of the three corners that the logic's testbench uses |
| `make channel` | regenerates `bench/channel.sp` from `bench/channel.py` |
| `make flow` | the logic through the kit's stock OpenROAD flow on asap7 (`flow/flow.py`, work in `build/flow`), printing its slack at the slow and fast corners, route violations and derate, then `doc/img/routed_logic.png` drawn by KLayout (`flow/draw.py` through `$PYTHON_EXE`) |
| `make plots` | `doc/img/bathtub.png` (the model's forward bathtub at tt, ss and ff), `doc/img/training.png` (the logic's bring-up in Icarus against the model) and `doc/img/channel.png` |
| `make idle-wake` | idle power at tt, ss and ff and a wake from idle at tt on the transistor lane (`bench/idle_wake.py`; `IDLE_WAKE_ARGS="--codes tt:hyb=16,ofs=+0,sel=1,post=2 ..."` gives the codes instead of training) |
| `make wireload` | the lane at tt, ss and ff with every wire load doubled, on codes trained at the doubled and at the normal load, and the model with one group of block benches doubled at a time (`JOBS=8` runs eight at once), reported in [doc/wire_loads.rst](doc/wire_loads.rst) |

CI runs `.ci/run`, which installs what it needs, calls `make test` and prints the CPU minutes that it took. The run of 58dafbf ended in `SIGNOFF PASS` with all 27 rows met (the specification's and the project's bias_startup and back_capture_margin) and the five planted faults in `tests/faults/` caught: four by rerunning the rows of their benches (the logic twice, the model and the slicer), and the derate slip by the flow script's own synthesis-only read-back. It took 82 minutes on eight cores and 371.6 CPU minutes, against 309.9 for 620acba. A machine with two cores would therefore need at least 186 minutes, over CI's 120, an estimate from the CPU minutes that was not run there. The three lanes' decks take about 45 CPU minutes each, the flow about 43, the slicer bench about 10 a corner (twice, with its planted slip), the capture bench about 8 to 10 a corner and the model bench about 6.5 a corner (its own run, inside each lane and under the planted pad slip). The logic's bench now runs 27 cases in about 3.5 CPU minutes, three times with its two planted slips. The pending list carries this as `ci_two_cores`.

## Lane codes

The lane takes its codes from the logic: at each corner the logic is brought up in Icarus against the link model built from that corner's block benches, and the codes it reads back from CODES in RUN go to the transistor deck.

| Code | Set by | tt, ss, ff |
|---|---|---|
| `hyb_code` | HYBRID, the sign-sign correlation of decisions with the forward bits at the echo latency | 16, 12, 20 |
| `ofs_code` | OFFSET, the sign of 64 decisions with the forward tails off and the far end silent | +0, +0, +0 |
| `phase_sel` | TRAIN, the centre of the longest run of phases that pass 128 PRBS7 decisions | 1, 1, 0 |
| `post_taps` | TAPS, the far end's eye figures returned over the back channel for taps 0 to 6 against the POST_TAPS register value (2), which only a gain of two figure steps replaces | 2, 2, 2 |

Where the logic's tap differs from the register value, the lane takes the model's figures again at that tap, and it prints the model's own choice as `model_post_taps_adapted`. `python3 -m navduo.lane --fixed-codes` runs the deck on the fixed codes in `navduo/lane.py` instead, and `--code NAME=VALUE` overrides one code for a diagnostic run.

## Block benches by hand

Every block bench is a plain deck in `bench/blocks/` that includes `corner.inc` from its working folder. `python3 -m navduo.devenv CORNER DIR` writes that file with the corner's header and cells, so a deck runs at one corner without the scripts:

```
python3 -m navduo.devenv ss run/mine
cd run/mine && ngspice -b -r lpf.raw ../../bench/blocks/lpf.sp
```

In batch mode ngspice runs an analysis only when its results have somewhere to go, and it skips every `.meas` line when `-r` is given. A deck whose figures are `.meas` lines therefore runs without `-r` and prints them in its log, and any other deck needs `-r`.

A script that runs a deck changes only its `.param` lines, and keeps in Python only what a `.meas` line cannot give (pulse fits, eyes, bit compares and code searches).

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block; `ser8to4`, `driver` and `slice` are the levels above the leaf cells |
| `rtl/` | the logic (SystemVerilog): sequencer, register block, PRBS generators and checkers, descrambler, calibrations, 32:8 stage |
| `flow/` | the logic's OpenROAD flow: `config.mk`, the SDC (in ps), the script that runs the flow and reads its reports, the timing report that the flow sources at its end, and the KLayout drawing script |
| `bench/` | channel generator and its generated ladder, package, far end, the scripts that run the block benches, crossed-corner and wire-load runs, review benches, the logic's testbench |
| `bench/blocks/` | the block benches as plain ngspice decks, one per block, each of which runs by hand at one corner (below) |
| `navduo/` | lane bench command, measurements, raw-file reader, the statistical model (`navduo/model`), the logic's testbench runner (`navduo/logicbench`), the reset test |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/`, the reset test's testbench |
| `doc/` | block ports, registers, logic, model, design review, design notes |
| `signoff/` | sign-off configuration, the locked limits, the pending list |

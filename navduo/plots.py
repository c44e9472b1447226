"""Eye diagrams of a lane run, the channel's loss, the model's bathtub and the logic's training,
as small PNG files for the docs.

    python3 -m navduo.plots eyes RAW OUT.png
    python3 -m navduo.plots channel OUT.png
    python3 -m navduo.plots bathtub OUT.png
    python3 -m navduo.plots training OUT.png [RUN_DIR]
"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from navduo import lane, measure, rawfile  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fold(axis, t, v, starts, period, span, scale, count=300):
    offsets = np.linspace(-0.5 * period, span - 0.5 * period, 200)
    for start in starts[:count]:
        times = start + offsets
        if times[0] < t[0] or times[-1] > t[-1]:
            continue
        axis.plot(offsets / period, np.interp(times, t, v) * scale, color="tab:blue", alpha=0.08, lw=0.8)


def eyes(raw_path, out_path):
    plot = next(p for p in rawfile.read(raw_path) if "time" in p)
    t = plot["time"]
    clock = plot["v(fe_ck)"]
    level = float(np.mean(clock[t > lane.START]))
    edges = measure.crossings(t, clock, level)
    edges = edges[edges > lane.START + 200 * lane.UI]
    slots = np.sort(np.concatenate([edges, edges + lane.UI]))
    figure, (forward, back) = plt.subplots(1, 2, figsize=(8, 3.2))
    fold(forward, t, plot["v(fe_hyb)"], slots, lane.UI, 2 * lane.UI, 1e3)
    forward.set_title("forward, far-end hybrid output")
    forward.set_xlabel("UI from the forwarded clock's crossing")
    forward.set_ylabel("mV")
    slicer = plot["v(xslice.lpf_p)"] - plot["v(xslice.lpf_n)"]
    starts = lane.START + lane.CLOCK_PERIOD * np.arange(20, int(t[-1] / lane.CLOCK_PERIOD) - 2)
    fold(back, t, slicer, starts, lane.BACK_UI, 2 * lane.BACK_UI, 1e3, count=150)
    if "v(xslice.ck_slicer)" in plot:
        vss = plot["v(vss)"]
        level = float(np.median(plot["v(vdd_dig)"] - vss)) / 2
        edges = measure.crossings(t, plot["v(xslice.ck_slicer)"] - vss, level, +1)
        phase = float(np.median(np.mod(edges - lane.START, lane.BACK_UI))) / lane.BACK_UI
        for instant in (phase - 1, phase, phase + 1):
            if -0.5 <= instant < 1.5:
                back.axvline(instant, color="tab:red", lw=0.8)
    back.set_title("back channel, slicer input, its clock in red")
    back.set_xlabel("back-channel UI from ck2g phase 0")
    back.set_ylabel("mV")
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)


def channel(out_path):
    sys.path.insert(0, str(ROOT / "bench"))
    import channel as model

    freq = np.linspace(10e6, 20e9, 400)
    network = model.sparameters(freq)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(freq / 1e9, 20 * np.log10(np.abs(network.s[:, 4, 0])), label="insertion loss")
    axis.plot(freq / 1e9, 20 * np.log10(np.abs(network.s[:, 0, 1])), label="NEXT, one neighbour")
    axis.set_xlabel("GHz")
    axis.set_ylabel("dB")
    axis.set_ylim(-50, 2)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)


CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
BATHTUB_FLOOR = 1e-18
# below this the convolutions' round-off and the truncated noise and jitter tails set the rate
RESOLVED_BER = 1e-16


def corner_params(corner):
    from navduo.model.link import PARAMS_DIR

    path = PARAMS_DIR / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no block parameters for corner {corner} at {path}")
    return json.loads(path.read_text())


def bathtub(out_path, corners=CORNERS):
    from navduo.model import pulses, stateye
    from navduo.model.link import DEFAULT_POST_TAPS

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in corners:
        link = pulses.Link(corner_params(corner))
        eye = stateye.forward(link, DEFAULT_POST_TAPS, heights=False)
        phases, rates = stateye.forward_bathtub(link, DEFAULT_POST_TAPS, eye.phase)
        left, right = stateye.eye_edges(phases, rates, eye.phase)
        width = (right - left) / pulses.UI
        centre = (left + right) / 2
        print(f"eye_width_ui_{corner} = {width:.3f}")
        print(f"forward_margin_mv_{corner} = {eye.margin * 1e3:.1f}")
        print(f"best_phase_ui_{corner} = {(eye.phase - centre) / pulses.UI:+.3f}")
        axis.semilogy((phases - centre) / pulses.UI, np.maximum(rates, BATHTUB_FLOOR / 10), color=COLOURS[corner],
                      label=f"{corner}: {width:.3f} UI, margin {eye.margin * 1e3:.1f} mV")
    axis.axhline(stateye.BER, color="black", lw=0.8, ls="--")
    axis.axhspan(BATHTUB_FLOOR, RESOLVED_BER, color="0.85", lw=0)
    axis.text(0.0, 3 * BATHTUB_FLOOR, "not resolved by the model", fontsize=7, color="0.35", ha="center")
    axis.set_xlim(-0.5, 0.5)
    axis.set_ylim(BATHTUB_FLOOR, 1e-3)
    axis.set_xlabel("sampling phase from the centre of the 1e-12 opening (UI)")
    axis.set_ylabel("estimated BER")
    axis.set_title(f"forward bathtub from the model at post_taps {DEFAULT_POST_TAPS}\n"
                   f"Gaussian noise {stateye.NOISE * 1e3:g} mV rms, jitter {stateye.JITTER * 1e12:g} ps rms",
                   fontsize=9)
    axis.grid(alpha=0.3, which="major")
    axis.legend(fontsize=7, title="width and margin at 1e-12", title_fontsize=7, loc="upper center")
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)
    plt.close(figure)


def train_traces(directory, corners=CORNERS):
    """Bring-up of the logic in Icarus against each corner's link model; returns the traces by corner."""
    from navduo import logicbench
    from navduo.model.link import signed_code

    traces = {}
    for corner in corners:
        work = pathlib.Path(directory) / corner
        path = work / "trace.json"
        codes = logicbench.train(corner_params(corner), work, trace=path)
        trace = json.loads(path.read_text())
        final = {name: trace[name][-1] for name in codes}
        if final != dict(codes, ofs=signed_code(codes["ofs"])):
            raise ValueError(f"the trace at {corner} ends on {final}, the registers read {codes}")
        traces[corner] = trace
    return traces


def state_runs(states):
    """(state, first word, words) of every run of one state."""
    states = np.asarray(states)
    if states.ndim != 1 or states.size == 0:
        raise ValueError("a trace needs one state a word")
    starts = np.concatenate([[0], np.flatnonzero(np.diff(states)) + 1])
    ends = np.concatenate([starts[1:], [states.size]])
    return [(int(states[start]), int(start), int(end - start)) for start, end in zip(starts, ends)]


def training(out_path, directory, corners=CORNERS):
    from matplotlib.ticker import MaxNLocator

    from navduo.logicbench import registers

    traces = train_traces(directory, corners)
    for corner, trace in traces.items():
        counts = ", ".join(f"{registers.state_name(state)} {words}" for state, _, words in state_runs(trace["state"]))
        print(f"training_{corner}: {counts}")
        print(f"codes_{corner}: hyb {trace['hyb'][-1]}, ofs {trace['ofs'][-1]:+d}, sel {trace['sel'][-1]}, "
              f"post {trace['post'][-1]}")

    # WAIT_BACK lasts until the far end talks, 8192 words after it first sees the tails, so the axis
    # skips the middle of it
    reference = traces[corners[0]]
    first = reference["first_word"]
    runs = state_runs(reference["state"])
    waits = [(start, words) for state, start, words in runs if state == registers.WAIT_BACK]
    if not waits:
        raise ValueError(f"the trace at {corners[0]} has no WAIT_BACK")
    start, words = waits[0]
    last = max(trace["first_word"] + len(trace["state"]) for trace in traces.values())
    spans = [(0, first + start + 40), (first + start + words - 120, last)]

    rows = [("state", "state"), ("hyb", "hyb_code"), ("ofs", "ofs_code"), ("sel", "phase_sel"), ("post", "post_taps")]
    widths = {"tt": 2.4, "ss": 1.6, "ff": 0.9}
    figure, axes = plt.subplots(len(rows), 2, figsize=(9, 6.4), sharex="col", sharey="row",
                                gridspec_kw={"width_ratios": [3, 2], "wspace": 0.04})
    for column, (low, high) in enumerate(spans):
        for row, (name, label) in enumerate(rows):
            axis = axes[row, column]
            for state, begin, count in runs:
                if state % 2:
                    axis.axvspan(first + begin, first + begin + count, color="0.93", lw=0)
            for corner, trace in traces.items():
                word = trace["first_word"] + np.arange(len(trace[name]))
                axis.step(word, trace[name], where="post", color=COLOURS[corner], lw=widths.get(corner, 1.0),
                          label=corner)
            axis.set_xlim(low, high)
            axis.yaxis.set_major_locator(MaxNLocator(integer=True))
            axis.tick_params(labelsize=7)
            if column == 0:
                axis.set_ylabel(label, fontsize=8)
        axes[-1, column].xaxis.set_major_locator(MaxNLocator(4 if column else 8, integer=True))
    visited = sorted({state for trace in traces.values() for state in trace["state"]})
    axes[0, 0].set_yticks(visited, [registers.state_name(state) for state in visited], fontsize=6)
    axes[-1, 0].set_ylim(-0.5, 7.5)
    axes[3, 0].set_ylim(-0.5, 7.5)
    for axis in axes[:, 1]:
        axis.tick_params(left=False)
    axes[-1, 0].set_xlabel("word clocks after the release of rst_n (the middle of WAIT_BACK is cut)", fontsize=8)
    axes[0, 0].legend(fontsize=7, ncol=len(traces), loc="lower right")
    figure.suptitle("bring-up of the logic in Icarus against the link model, seed 1, "
                    f"{corners[0]}'s states shaded", fontsize=9)
    figure.subplots_adjust(left=0.12, right=0.98, top=0.94, bottom=0.08, hspace=0.1)
    figure.savefig(out_path, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) >= 4 and argv[1] == "eyes":
        eyes(argv[2], argv[3])
    elif len(argv) >= 3 and argv[1] == "channel":
        channel(argv[2])
    elif len(argv) >= 3 and argv[1] == "bathtub":
        bathtub(argv[2])
    elif len(argv) >= 3 and argv[1] == "training":
        training(argv[2], argv[3] if len(argv) >= 4 else ROOT / "run" / "plots")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)

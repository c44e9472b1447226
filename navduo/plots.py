"""Eye diagrams of a lane run and the channel's loss, as small PNG files for the docs.

    python3 -m navduo.plots eyes RAW OUT.png
    python3 -m navduo.plots channel OUT.png
"""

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


def main(argv):
    if len(argv) >= 4 and argv[1] == "eyes":
        eyes(argv[2], argv[3])
    elif len(argv) >= 3 and argv[1] == "channel":
        channel(argv[2])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)

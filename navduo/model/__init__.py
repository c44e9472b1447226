"""Statistical model of the link, fed by block benches on the transistors at one corner."""

import json
import pathlib

from navduo.model import blocks, pulses, stateye, supply, taps, wake
from navduo.model.link import DEFAULT_POST_TAPS, LinkModel, echo_lag

POST_TAP_RANGE = range(0, 7)
OTHER_LENGTHS_MM = (6.0, 18.0)


def figures(params, post_taps=DEFAULT_POST_TAPS, other_lengths=False):
    """The model's figures from a corner's block parameters; every voltage in mV.

    They include the tap that the far end's figures choose against the register value
    post_taps, and with other_lengths the adapted and best taps on lines of 6 and 18 mm.
    """
    link = pulses.Link(params)
    clock_delay = float(params["slicer_clock_delay_ps"]) * 1e-12

    share, step, word = wake.current_share(params)
    window, eye = wake.current_window(link, post_taps)
    words, known = wake.wake_words(wake.word_margins(share, step, word, window), share, step, word)
    back = stateye.back(link, clock_delay, post_taps)
    worst_align, worst_shift = stateye.worst_alignment(link, post_taps)
    by_taps = {taps: stateye.forward(link, taps, heights=False).margin for taps in POST_TAP_RANGE}
    best_taps = max(by_taps, key=by_taps.get)

    found = {
        "forward_margin_mv": eye.margin * 1e3,
        "wake_words": words,
        "model_forward_eye_mv": eye.opening * 1e3,
        "model_forward_eye_worst_mv": eye.height * 1e3,
        "model_forward_eye_worst_align_mv": worst_align * 1e3,
        "forward_worst_align_ps": worst_shift * 1e12,
        "model_back_eye_mv": back["opening"] * 1e3,
        "model_back_eye_worst_mv": back["height"] * 1e3,
        "model_back_sample_mv": back["sampled"] * 1e3,
        "back_instant_ps": back["instant"] * 1e12,
        "wake_settled": int(known),
        "wake_share_low": window[0] if window else 0.0,
        "wake_share_high": window[1] if window else 0.0,
        "forward_phase_ps": eye.phase * 1e12,
        "post_taps": post_taps,
        "best_post_taps": best_taps,
        "best_forward_margin_mv": by_taps[best_taps] * 1e3,
        "hyb_code": back["hyb_code"],
        "phase_sel": back["phase_sel"],
        "echo_vpp_mv": back["echo_vpp"] * 1e3,
        "echo_lag_ui": echo_lag(link, clock_delay, post_taps),
        "phi_delay_ps": link.phi_delay * 1e12,
        "slicer_step_mv": float(params["slicer_step_mv"]),
        "slicer_offset_mv": float(params["slicer_offset_mv"]),
    }
    found.update(adapted_figures(link, params, post_taps, by_taps))
    if other_lengths:
        found.update(length_figures(params, post_taps))
    return found


def adapted_figures(link, params, register, by_taps):
    """The adapted tap and its margin, and each tap's window figure."""
    statistics = taps.tap_figures(LinkModel(link, params, register), POST_TAP_RANGE)
    adapted = taps.adapted_tap({tap: figure.mean for tap, figure in statistics.items()}, register)
    found = {"post_taps_adapted": adapted, "forward_margin_adapted_mv": by_taps[adapted] * 1e3}
    for tap, figure in statistics.items():
        found[f"tap_figure_mean_mv_{tap}"] = figure.mean_mv
        found[f"tap_figure_spread_mv_{tap}"] = figure.spread_mv
    return found


def length_figures(params, register):
    """The adapted and the best tap, with their margins, and each tap's window figure, on lines of other lengths."""
    found = {}
    for length_mm in OTHER_LENGTHS_MM:
        other = pulses.Link(params, length_mm)
        margins = {tap: stateye.forward(other, tap, heights=False).margin for tap in POST_TAP_RANGE}
        statistics = taps.tap_figures(LinkModel(other, params, register), POST_TAP_RANGE)
        adapted = taps.adapted_tap({tap: figure.mean for tap, figure in statistics.items()}, register)
        best = max(margins, key=margins.get)
        name = f"{length_mm:g}mm"
        found[f"post_taps_adapted_{name}"] = adapted
        found[f"forward_margin_adapted_{name}_mv"] = margins[adapted] * 1e3
        found[f"best_post_taps_{name}"] = best
        found[f"best_forward_margin_{name}_mv"] = margins[best] * 1e3
        for tap, figure in statistics.items():
            found[f"tap_figure_mean_{name}_mv_{tap}"] = figure.mean_mv
            found[f"tap_figure_spread_{name}_mv_{tap}"] = figure.spread_mv
    return found


def run(corner, directory, post_taps=DEFAULT_POST_TAPS, wireload=1.0, other_lengths=False):
    """Block benches at the corner in directory, then the model; returns (params, figures).

    wireload goes to blocks.measure, as one factor or by bench group; the supply network has no wires.
    """
    directory = pathlib.Path(directory).resolve()
    params = blocks.measure(corner, directory, wireload)
    params.update(supply.network(corner, directory / "supply"))
    (directory / "params.json").write_text(json.dumps(params, indent=0) + "\n")
    return params, figures(params, post_taps, other_lengths)

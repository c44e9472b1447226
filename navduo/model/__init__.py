"""Statistical model of the link, fed by block benches on the transistors at one corner."""

import json
import pathlib

from navduo.model import blocks, pulses, stateye, supply, wake
from navduo.model.link import DEFAULT_POST_TAPS, echo_lag

POST_TAP_RANGE = range(0, 7)


def figures(params, post_taps=DEFAULT_POST_TAPS):
    """The model's figures from a corner's block parameters; every voltage in mV."""
    link = pulses.Link(params)
    clock_delay = float(params["slicer_clock_delay_ps"]) * 1e-12

    share, step, word = wake.current_share(params)
    window, eye = wake.current_window(link, post_taps)
    words, known = wake.wake_words(wake.word_margins(share, step, word, window), share, step, word)
    back = stateye.back(link, clock_delay, post_taps)
    worst_align, worst_shift = stateye.worst_alignment(link, post_taps)
    by_taps = {taps: stateye.forward(link, taps, heights=False).margin for taps in POST_TAP_RANGE}
    best_taps = max(by_taps, key=by_taps.get)

    return {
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


def run(corner, directory, post_taps=DEFAULT_POST_TAPS, wireload=1.0):
    """Block benches at the corner in directory, then the model; returns (params, figures).

    wireload goes to blocks.measure, as one factor or by bench group; the supply network has no wires.
    """
    directory = pathlib.Path(directory).resolve()
    params = blocks.measure(corner, directory, wireload)
    params.update(supply.network(corner, directory / "supply"))
    (directory / "params.json").write_text(json.dumps(params, indent=0) + "\n")
    return params, figures(params, post_taps)

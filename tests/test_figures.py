import pytest

from navduo import figures


def test_figures_skip_notes_and_fail_on_garbled_values():
    text = "tails: worst tail mux_main\nmux_main_ua = 751.2\npad_swing_mvpp = -2e2\n"
    assert figures.read(text) == {"mux_main_ua": 751.2, "pad_swing_mvpp": -200.0}
    with pytest.raises(figures.FigureError):
        figures.read(text + "bad = 1.2.3\n")


def test_a_required_figure_missing_fails():
    assert figures.read("forward_eye_mv = 71.7\n", ["forward_eye_mv"]) == {"forward_eye_mv": 71.7}
    with pytest.raises(figures.FigureError):
        figures.read("forward_eye_mv = 71.7\n", ["forward_eye_mv", "back_eye_mv"])
    with pytest.raises(figures.FigureError):
        figures.read("", ["forward_eye_mv"])

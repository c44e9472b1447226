import pytest

from navduo import spicerun


def test_param_lines_take_new_values(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.include corner.inc\n.param code=15\n.PARAM  step = 2p\nv1 a 0 {code}\n.end\n")
    text = spicerun.plain_deck(deck, code=7, step="1p")
    assert ".param code=7\n" in text
    assert ".param step=1p\n" in text
    assert "code=15" not in text
    assert text.startswith("bench\n.include corner.inc\n")


def test_unknown_or_repeated_param_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.param code=15\n.param code=3\n.param codes=1\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(deck, code=7)
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(deck, gain=2)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.plain_deck(tmp_path / "none.sp")


def test_corner_include_doubles_wires(tmp_path):
    text = spicerun.corner_include(tmp_path / "h.spice", tmp_path / "c.spice", wireload=2, benches=True)
    assert ".param wireload=2\n" in text
    assert "channel.sp" in text and "farend.sp" in text
    assert "channel.sp" not in spicerun.corner_include(tmp_path / "h.spice", tmp_path / "c.spice")

import re
import types

import numpy as np
import pytest

from navduo import lane as lane_module
from navduo import neighbours
from navduo.spicerun import ROOT


def statements(text):
    """Deck lines with continuations joined, split into lower-case fields."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.lower().split() for line in joined]


def slice_ports():
    text = (ROOT / "spice" / "slice.sp").read_text()
    for fields in statements(text):
        if fields[:2] == [".subckt", "slice"]:
            return fields[2:]
    raise AssertionError("no .subckt slice in spice/slice.sp")


class Deck:
    def __init__(self, text):
        self.elements = statements(text)
        instance = next(fields for fields in self.elements if fields[0] == "xslice")
        assert instance[-1] == "slice"
        self.pins = dict(zip(slice_ports(), instance[1:-1], strict=True))

    def touching(self, net):
        return [fields for fields in self.elements if fields[0][0] in "rvicgx" and net in fields[1:-1]]

    def source_of(self, pin):
        """The source behind the series resistor that feeds a slice pin."""
        net = self.pins[pin]
        resistors = [fields for fields in self.touching(net) if fields[0].startswith("r")]
        assert len(resistors) == 1, f"{pin} has {len(resistors)} series resistors"
        far = resistors[0][2] if resistors[0][1] == net else resistors[0][1]
        sources = [fields for fields in self.elements if fields[0].startswith("v") and fields[1] == far]
        assert len(sources) == 1 and sources[0][2] == "0"
        return sources[0]


def level_at(source, times):
    text = " ".join(source[3:])
    match = re.fullmatch(r"pwl\((.*)\)", text)
    if match is None:
        return np.full(np.shape(times), float(text))
    values = np.array(match.group(1).split(), dtype=float)
    return np.interp(times, values[0::2], values[1::2])


def deck_for(codes, forward_sent=200):
    corner = types.SimpleNamespace(name="tt", vdd=0.7, includes=lambda wireload: "* slice cells")
    bench = lane_module.Lane(corner, codes, forward_sent=forward_sent)
    return bench, Deck(bench.deck())


def test_codes_reach_their_pins_least_significant_first():
    _, deck = deck_for(dict(post=5, hyb=13, ofs=33, sel=6))
    level = {pin: float(level_at(deck.source_of(pin), 0.0)) for pin in deck.pins
             if re.fullmatch(r"(post|hyb|ofs|sel)\d|en_\w+", pin)}
    assert [level[f"post{bit}"] for bit in range(3)] == [0.7, 0.0, 0.7]
    assert [level[f"hyb{bit}"] for bit in range(5)] == [0.7, 0.0, 0.7, 0.7, 0.0]
    assert [level[f"ofs{bit}"] for bit in range(6)] == [0.7, 0.0, 0.0, 0.0, 0.0, 0.7]
    assert [level[f"sel{bit}"] for bit in range(3)] == [0.0, 0.7, 0.7]
    assert level["en_bc"] == 0.7 and level["en_ck"] == 0.7


def test_word_bits_reach_their_pins():
    bench, deck = deck_for(lane_module.CODES)
    words = bench.forward_sent // lane_module.WORD_UI
    # bit k of word n is forward bit 8n + k, held from its launch after phase 0 of cycle n
    middles = (lane_module.START + lane_module.LAUNCH + 0.5 * lane_module.CLOCK_PERIOD
               + lane_module.CLOCK_PERIOD * np.arange(words))
    for bit in range(lane_module.WORD_UI):
        levels = level_at(deck.source_of(f"d2g{bit}"), middles)
        assert np.array_equal(levels, 0.7 * bench.forward[bit:words * lane_module.WORD_UI:lane_module.WORD_UI])


def test_clock_phases_reach_their_pins():
    _, deck = deck_for(lane_module.CODES)
    for phase in range(8):
        fields = " ".join(deck.source_of(f"ck2g_in{phase}")[3:]).removeprefix("pulse(").rstrip(")").split()
        low, high, delay, rise, fall, width, period = (float(field) for field in fields)
        assert (low, high) == (0.0, 0.7)
        assert delay == pytest.approx(lane_module.START + phase * lane_module.UI)
        assert period == pytest.approx(lane_module.CLOCK_PERIOD)
        assert width + rise == pytest.approx(period / 2)


def test_neighbour_terminations_leave_the_counted_supply():
    _, deck = deck_for(lane_module.CODES)
    on_quiet = sorted(fields[0] for fields in deck.touching("fe_quiet"))
    assert on_quiet == ["vquiet", "xfarend"]
    far_ends = [fields for fields in deck.elements if fields[0].startswith("rnbfar")]
    assert len(far_ends) == 2
    for fields in far_ends:
        supply = [other for other in deck.elements if other[0].startswith("v") and other[1] == fields[2]]
        assert supply and supply[0][0] != "vquiet"


def test_deck_saves_what_the_measurement_reads():
    _, deck = deck_for(lane_module.CODES)
    saved = next(fields for fields in deck.elements if fields[0] == ".save")[1:]
    assert "v(xslice.ck_slicer)" in saved and "v(fe_drive)" in saved
    assert sorted(saved) == sorted(name.lower() for name in lane_module.SAVES)


def test_neighbour_currents_set_no_breakpoints():
    bench, deck = deck_for(lane_module.CODES)
    nets = {"nb1_near", "nb2_near", "nb1_vdd", "nb2_vdd"}
    pwl_sources = [fields[0] for fields in deck.elements
                   if fields[0][0] == "i" and nets & set(fields[1:3])]
    assert pwl_sources == []
    for index in (1, 2):
        supply = next(fields for fields in deck.elements if fields[0] == f"bnbsupply{index}")
        assert supply[1:3] == [f"nb{index}_vdd", f"nb{index}_vss"]
        values = np.array([float(item) for item in " ".join(supply[3:])[len("i=pwl(time ,"):-1].split(",")])
        times, current = neighbours.waveform(bench.stop, index)
        assert np.allclose(values[0::2], times, rtol=0, atol=1e-17)
        assert np.allclose(values[1::2], current, rtol=1e-5, atol=0)
        line = next(fields for fields in deck.elements if fields[0] == f"bnbline{index}")
        assert line[1:3] == [f"nb{index}_near", f"nb{index}_vss"]
        points = np.array([float(item) for item in " ".join(line[3:])[len("i=pwl(time ,"):-1].split(",")])
        assert set(np.round(points[1::2], 6)) == {0.0, 0.008}

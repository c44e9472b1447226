import importlib.util
import pathlib
import re
import subprocess
import types

import numpy as np
import pytest

from navduo import rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "slicer_mc_cells.spice"
VDD = 0.7


def load_bench():
    spec = importlib.util.spec_from_file_location("slicer_mc", ROOT / "bench" / "slicer_mc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mc = load_bench()


def delvtrand_of(text, device):
    for line in text.splitlines():
        if line.split() and line.split()[0] == device:
            match = re.search(r"delvtrand=(\S+)", line)
            return None if match is None else float(match.group(1))
    raise AssertionError(f"no device {device}")


# netlist rewrite

def test_mismatch_reaches_every_transistor_of_the_named_cells_only():
    text, draws = mc.add_mismatch(CELLS.read_text(), mc.MISMATCH_CELLS, seed=1)
    assert set(draws) == {"hybrid", "lpf", "slicer", "bias"}
    assert set(draws["slicer"]) == {"ninp", "ninn", "nout"}
    assert set(draws["bias"]) == {"nref"}
    for cell, devices in draws.items():
        for device, value in devices.items():
            assert delvtrand_of(text, device) == pytest.approx(value, rel=1e-5)
    assert "{dv_" not in text.split(".subckt slicer")[1].split(".ends")[0].split("\n", 1)[1]
    assert "ra rep vdd {341*rscale}" in text
    assert "$ matches ninp" in text


def test_mismatch_sigma_falls_with_the_root_of_the_fin_count():
    devices = [f"nf{fins}_{index} d g s b nmos_lvt l=20n nfin={fins}" for fins in (1, 4, 16) for index in range(400)]
    text = ".subckt slicer d g s b\n" + "\n".join(devices) + "\n.ends slicer\n"
    _, draws = mc.add_mismatch(text, ("slicer",), seed=7)
    for fins in (1, 4, 16):
        values = np.array([value for name, value in draws["slicer"].items() if name.startswith(f"nf{fins}_")])
        assert values.std() == pytest.approx(30e-3 / np.sqrt(fins), rel=0.1)
        assert abs(values.mean()) < 4 * 30e-3 / np.sqrt(fins) / np.sqrt(len(values))


def test_bias_block_keeps_the_draws_of_the_other_cells():
    _, without = mc.add_mismatch(CELLS.read_text(), ("hybrid", "lpf", "slicer"), seed=5)
    _, with_bias = mc.add_mismatch(CELLS.read_text(), mc.MISMATCH_CELLS, seed=5)
    for cell in ("hybrid", "lpf", "slicer"):
        assert with_bias[cell] == without[cell]
    _, other = mc.add_mismatch(CELLS.read_text(), mc.MISMATCH_CELLS, seed=6)
    assert other["bias"]["nref"] != with_bias["bias"]["nref"]


def test_filter_include_carries_the_draws_of_the_same_seed():
    cells, draws = mc.cells_include(tree_cells(), seed=3)
    filters, filter_draws = mc.cells_include(tree_cells(), seed=3, cells=mc.FILTER_CELLS)
    assert filter_draws == draws
    assert "hybrid_seed3" not in filters
    for device in ("ntail1", "n1a"):
        assert delvtrand_of(filters, device) == pytest.approx(draws["lpf"][device], rel=1e-5)
    assert delvtrand_of(filters, "ndbc") == pytest.approx(draws["bias"]["ndbc"], rel=1e-5)
    assert [line.split()[-1] for line in filters.splitlines() if line.startswith("x")] == [
        f"{cell}_seed3" for cell in mc.FILTER_CELLS]


def filter_plots(dc=2.0, f0=1.2e9, q=0.9, tail=85e-6, common=0.45, sign=1):
    freq = np.logspace(7, np.log10(20e9), 300)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    gain = dc / (1 + s / (q * w0) + (s / w0) ** 2) / (1 + s / (2 * np.pi * 5 * f0))
    point = rawfile.Plot("Operating Point", ["v(lpf_p)", "v(lpf_n)", mc.FIRST_TAIL],
                         np.array([[common + 0.01, common - 0.01, sign * tail]]))
    sweep = rawfile.Plot("AC Analysis", ["frequency", "v(lpf_p)", "v(lpf_n)"],
                         np.column_stack([freq, common + gain / 2, common - gain / 2]))
    return [point, sweep]


def test_filter_figures_of_a_known_biquad():
    figures = mc.filter_figures("known", filter_plots())
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)
    assert figures["f0"] == pytest.approx(1.2e9, rel=0.02)
    assert figures["tail"] == pytest.approx(85e-6)
    assert figures["common"] == pytest.approx(0.45)
    assert mc.filter_figures("half", filter_plots(f0=0.6e9))["f0"] == pytest.approx(0.6e9, rel=0.02)
    assert mc.filter_figures("sign", filter_plots(sign=-1))["tail"] == pytest.approx(85e-6)


def test_filter_figures_of_a_missing_or_garbled_run_fail():
    point, sweep = filter_plots()
    with pytest.raises(mc.MeasurementError, match="sweeps"):
        mc.filter_figures("short", [point])
    garbled = rawfile.Plot("AC Analysis", sweep.names, sweep.data.copy())
    garbled.data[5, 1] = np.nan
    with pytest.raises(mc.MeasurementError, match="finite"):
        mc.filter_figures("garbled", [point, garbled])
    with pytest.raises(rawfile.RawError):
        mc.filter_figures("no tail", [rawfile.Plot("Operating Point", ["v(lpf_p)", "v(lpf_n)"],
                                                   np.array([[0.46, 0.44]])), sweep])


def test_spread_takes_minimum_maximum_and_sigma_in_either_order():
    assert mc.spread([1.0, 3.0, 2.0]) == pytest.approx((1.0, 3.0, 1.0))
    assert mc.spread([3.0, 1.0, 2.0]) == pytest.approx((1.0, 3.0, 1.0))
    with pytest.raises(mc.MeasurementError):
        mc.spread([1.0])
    with pytest.raises(mc.MeasurementError):
        mc.spread([1.0, float("nan")])


def test_mismatch_is_fixed_by_its_seed():
    first, _ = mc.add_mismatch(CELLS.read_text(), mc.MISMATCH_CELLS, seed=3)
    again, _ = mc.add_mismatch(CELLS.read_text(), mc.MISMATCH_CELLS, seed=3)
    other, _ = mc.add_mismatch(CELLS.read_text(), mc.MISMATCH_CELLS, seed=4)
    assert first == again
    assert first != other


def test_mismatch_fails_on_a_missing_cell():
    text = CELLS.read_text().replace(".subckt lpf", ".subckt filter")
    with pytest.raises(mc.MeasurementError, match="lpf"):
        mc.add_mismatch(text, mc.MISMATCH_CELLS, seed=1)


@pytest.mark.parametrize("garbled", [
    "n1a outn inp t1 vss nmos_slvt l=20n    $ pair",
    "n1a outn inp t1 vss nmos_slvt l=20n nfin={fins}    $ pair",
    "n1a outn inp t1 vss nmos_slvt l=20n nfin=0    $ pair",
])
def test_mismatch_fails_on_a_device_without_a_fin_count(garbled):
    line = "n1a outn inp t1 vss nmos_slvt l=20n nfin=22    $ pair"
    text = CELLS.read_text()
    assert line in text
    with pytest.raises(mc.MeasurementError, match="nfin"):
        mc.add_mismatch(text.replace(line, garbled), mc.MISMATCH_CELLS, seed=1)


def test_mismatch_fails_on_an_instance_it_cannot_reach():
    text = CELLS.read_text().replace("c1a outp vss", "xinner outp vss inner\nc1a outp vss")
    with pytest.raises(mc.MeasurementError, match="xinner"):
        mc.add_mismatch(text, mc.MISMATCH_CELLS, seed=1)


DECK_PORTS = {
    "hybrid": ["pad", "rep", "h4", "h3", "h2", "h1", "h0", "vdd", "vref", "outp", "outn", "vss"],
    "lpf": ["inp", "inn", "vb", "outp", "outn", "vdd", "vss"],
    "slicer": ["inp", "inn", "clk", "o5", "o4", "o3", "o2", "o1", "o0", "out", "vdd", "vss"],
    "bias": ["vref", "en_fc0", "en_fc1", "en_fc2", "en_fc3", "en_ck", "en_bc", "vb_fc0", "vb_fc1", "vb_fc2",
             "vb_fc3", "vb_pre", "vb_ck", "vb_bc", "vb_mux", "vb_ckbuf", "vdd", "vss"],
}


def test_instances_follow_the_port_list():
    assert mc.instance_line("lpf", DECK_PORTS["lpf"], "lpf") == "xlpf hyb_p hyb_n vb_bc lpf_p lpf_n vdd_dig 0 lpf"
    swapped = DECK_PORTS["lpf"][:3] + ["outn", "outp"] + DECK_PORTS["lpf"][5:]
    assert mc.instance_line("lpf", swapped, "lpf_seed2") == "xlpf hyb_p hyb_n vb_bc lpf_n lpf_p vdd_dig 0 lpf_seed2"
    with pytest.raises(mc.MeasurementError, match="tune"):
        mc.instance_line("lpf", DECK_PORTS["lpf"] + ["tune"], "lpf")
    with pytest.raises(mc.MeasurementError, match="vb"):
        mc.instance_line("lpf", [port for port in DECK_PORTS["lpf"] if port != "vb"], "lpf")


def tree_cells():
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in mc.MISMATCH_CELLS)


def test_cells_in_the_tree_have_a_connection_for_every_port():
    for cell, ports in DECK_PORTS.items():
        assert mc.subckt_ports(tree_cells(), cell) == ports


def test_seed_include_holds_renamed_cells_with_their_draws():
    text, draws = mc.cells_include(tree_cells(), seed=3)
    lines = text.splitlines()
    assert "seed 3" in lines[0]
    for cell in mc.MISMATCH_CELLS:
        assert sum(line.startswith(f".subckt {cell}_seed3 ") for line in lines) == 1
        assert f".ends {cell}_seed3" in lines
        assert sum(line.startswith("x") and line.endswith(f" {cell}_seed3") for line in lines) == 1
    assert not any(line.split()[-1] in mc.MISMATCH_CELLS for line in lines if line.startswith("x"))
    for device, value in draws["slicer"].items():
        assert delvtrand_of(text, device) == pytest.approx(value, rel=1e-5)
    assert delvtrand_of(text, "na4") == pytest.approx(draws["hybrid"]["na4"], rel=1e-5)
    assert mc.cells_include(tree_cells(), seed=3)[0] == text
    assert mc.cells_include(tree_cells(), seed=4)[0] != text


def test_nominal_include_holds_only_the_instances():
    text, draws = mc.cells_include(tree_cells())
    assert draws == {}
    assert [line.split()[-1] for line in text.splitlines()[1:]] == list(mc.MISMATCH_CELLS)
    assert "delvtrand" not in text


def test_cells_include_fails_on_a_missing_or_doubled_cell():
    with pytest.raises(mc.MeasurementError, match="lpf"):
        mc.cells_include(tree_cells().replace(".subckt lpf", ".subckt filter"), seed=1)
    with pytest.raises(mc.MeasurementError, match="twice"):
        mc.subckt_text(tree_cells() + (ROOT / "spice" / "lpf.sp").read_text(), "lpf")


def test_committed_includes_match_their_generators():
    assert mc.CELLS_INCLUDE.read_text() == mc.cells_include(tree_cells())[0]
    assert mc.FORWARD_INCLUDE.read_text() == mc.forward_include()
    assert mc.FILTER_INCLUDE.read_text() == mc.cells_include(tree_cells(), cells=mc.FILTER_CELLS)[0]
    for path in (mc.CELLS_INCLUDE, mc.FORWARD_INCLUDE, mc.FILTER_INCLUDE):
        assert "written by bench/slicer_mc.py --stimulus" in path.read_text().splitlines()[0]
    for forward, path in mc.START_INCLUDES.items():
        assert path.read_text() == mc.START_HEADS[forward] + "\n"


def test_start_include_sets_every_node_but_the_latch_and_the_test_input():
    values = {"v(hyb_p)": 0.5, "v(lpf_p)": 0.31, "v(xbias.gmp)": 0.42, "v(xslicer.q)": 0.35,
              "v(bc_dec)": 0.7, "v(testp)": 0.5, "i(vdig)": -1e-3, "v(n.xslicer.nqp1#t)": 0.0}
    lines = mc.start_include(values, True).splitlines()
    assert lines[0] == mc.START_HEADS[True]
    assert lines[1:] == [".nodeset v(hyb_p)=0.5", ".nodeset v(lpf_p)=0.31", ".nodeset v(xbias.gmp)=0.42"]


def test_start_include_of_garbled_or_short_input_fails():
    values = {"v(hyb_p)": 0.5, "v(lpf_p)": 0.31, "v(xbias.gmp)": float("nan"), "v(hyb_n)": 0.5}
    with pytest.raises(mc.MeasurementError, match="xbias.gmp"):
        mc.start_include(values, False)
    with pytest.raises(mc.MeasurementError, match="no node"):
        mc.start_include({"i(vdig)": 1e-3, "v(testp)": 0.5}, False)


def seconds(value):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def test_deck_timing_matches_the_script():
    search = mc.deck_params(mc.SEARCH_DECK)
    forward = mc.deck_params(mc.FORWARD_DECK)
    for params in (search, forward):
        assert seconds(params["period"]) == pytest.approx(mc.PERIOD)
    assert seconds(forward["first_edge"]) == pytest.approx(mc.FORWARD_FIRST_EDGE)
    assert seconds(forward["stop"]) == pytest.approx(mc.FORWARD_STOP)
    assert seconds(search["step"]) == pytest.approx(mc.SEARCH_STEPS[0])
    assert seconds(forward["step"]) == pytest.approx(mc.FORWARD_STEPS[0])
    assert int(search["max_walk"]) == 2 * mc.CODE_LIMIT + 4


# offset code on the pins

@pytest.mark.parametrize("code, pins", [
    (0, [0, 0, 0, 0, 0, 0]),
    (5, [0, 0, 0, 1, 0, 1]),
    (-5, [1, 0, 0, 1, 0, 1]),
    (16, [0, 1, 0, 0, 0, 0]),
    (-31, [1, 1, 1, 1, 1, 1]),
])
def test_code_is_sign_and_magnitude(code, pins):
    assert mc.signed_to_pins(code) == pins
    assert mc.pins_to_signed(pins) == code


@pytest.mark.parametrize("code", [32, -32, 2.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(mc.MeasurementError):
        mc.signed_to_pins(code)


def search_code_lines():
    """The search deck's lines that set the code pins from the vector code, the first time."""
    lines = [line.strip() for line in mc.SEARCH_DECK.read_text().splitlines()]
    first = lines.index("let mag = abs(code)")
    last = lines.index("alter vofs4 dc = $&lvl", first)
    define = next(line for line in lines if line.startswith("define bitof"))
    return [define, *lines[first:last + 1]]


def pin_levels(text):
    values = re.findall(r"v\(ofs(\d)\)\s*=\s*(\S+)", text)
    levels = [int(float(value) > VDD / 2) for _, value in values]
    return [dict(zip((int(bit) for bit, _ in values[k:k + 6]), levels[k:k + 6])) for k in range(0, len(values), 6)]


def test_search_deck_sets_the_code_pins(tmp_path):
    deck = ["code pins"]
    for bit in range(6):
        deck += [f"vofs{bit} ofs{bit} 0 0", f"rofs{bit} ofs{bit} 0 1k"]
    code_lines = search_code_lines()
    deck += [".control", f"let supply = {VDD}", "let code = -13", *code_lines, "op",
             "print " + " ".join(f"v(ofs{bit})" for bit in range(6)), "let code = 22",
             *code_lines, "op", "print " + " ".join(f"v(ofs{bit})" for bit in range(6)),
             ".endc", ".end"]
    path = tmp_path / "pins.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True,
                            cwd=tmp_path)
    by_bit = pin_levels(result.stdout)
    assert len(by_bit) == 2
    assert mc.pins_to_signed([by_bit[0][bit] for bit in (5, 4, 3, 2, 1, 0)]) == -13
    assert mc.pins_to_signed([by_bit[1][bit] for bit in (5, 4, 3, 2, 1, 0)]) == 22


def test_forward_deck_sets_the_code_pins(tmp_path):
    sources = [line for line in mc.FORWARD_DECK.read_text().splitlines() if line.startswith("vofs")]
    assert len(sources) == 6
    for code in (-13, 22):
        deck = ["code pins", f".param vdd={VDD}", ".param estimate_at=20p", f".param code={code}", *sources]
        deck += [f"rofs{bit} ofs{bit}_src 0 1k" for bit in range(6)]
        deck += [".control", "tran 1p 40p", "let last = length(time) - 1",
                 *(f"let pin{bit} = v(ofs{bit}_src)[last]" for bit in range(6)),
                 "print " + " ".join(f"pin{bit}" for bit in range(6)), ".endc", ".end"]
        path = tmp_path / "pins.sp"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True,
                                cwd=tmp_path)
        values = re.findall(r"pin(\d)\s*=\s*(\S+)", result.stdout)
        assert len(values) == 6
        levels = {int(bit): int(float(value) > VDD / 2) for bit, value in values}
        assert mc.pins_to_signed([levels[bit] for bit in (5, 4, 3, 2, 1, 0)]) == code


# the logic's search

def rising(boundary):
    """Decisions that rise with the code: zeros up to boundary, ones above."""
    return lambda code: 0 if code <= boundary else mc.DECISIONS


def test_search_ends_on_the_far_code_of_its_dither():
    assert mc.offset_search(rising(12), 0) == (13, "done")
    assert mc.offset_search(rising(-8), 0) == (-8, "done")
    assert mc.offset_search(rising(0), 0) == (1, "done")
    assert mc.offset_search(rising(-1), 0) == (-1, "done")


def test_search_counts_eight_reversals():
    visited = []

    def decide(code):
        visited.append(code)
        return rising(2)(code)

    assert mc.offset_search(decide, 0) == (3, "done")
    assert visited == [0, 1, 2, 3, 2, 3, 2, 3, 2, 3, 2]


def test_search_runs_to_the_limit_when_the_trim_works_backwards():
    falling = lambda code: mc.DECISIONS if code <= 4 else 0  # noqa: E731
    assert mc.offset_search(falling, 0) == (-31, "limit")
    assert mc.offset_search(rising(40), 0) == (31, "limit")
    assert mc.offset_search(rising(-40), 0) == (-31, "limit")


def test_search_steps_up_on_a_tie_and_down_on_a_majority():
    assert mc.offset_search(lambda code: 32 if code < 5 else 33, 0) == (5, "done")
    assert mc.offset_search(lambda code: 33 if code > -5 else 32, 0) == (-5, "done")


def test_search_rejects_a_count_beyond_its_decisions():
    with pytest.raises(mc.MeasurementError):
        mc.offset_search(lambda code: 65, 0)


def test_walk_decisions_extend_to_every_code():
    ones_at = mc.monotone_decisions([-5, -4, -3], [False, False, True])
    assert [ones_at(code) for code in (-31, -5, -4, -3, 0, 31)] == [0, 0, 0, 64, 64, 64]
    assert mc.offset_search(ones_at, 0) == (-4, "done")
    ones_at = mc.monotone_decisions([7, 8, 9], [False, False, True])
    assert mc.offset_search(ones_at, 0) == (9, "done")


@pytest.mark.parametrize("codes, decisions", [
    ([1, 2, 1], [False, True, True]),
    ([1, 2, 3], [False, True, False]),
    ([], []),
    ([31, 32], [False, True]),
])
def test_walk_decisions_that_contradict_fail(codes, decisions):
    with pytest.raises(mc.MeasurementError):
        mc.monotone_decisions(codes, decisions)


# threshold and worst

def test_threshold_lies_between_the_closest_opposite_decisions():
    centre, half = mc.threshold_bracket([1e-3, 2e-3, 3e-3, 4e-3], [False, False, True, True])
    assert centre == pytest.approx(2.5e-3)
    assert half == pytest.approx(0.5e-3)
    centre, half = mc.threshold_bracket([4e-3, 1e-3, 2.8e-3, 2e-3], [True, False, True, False])
    assert centre == pytest.approx(2.4e-3)
    assert half == pytest.approx(0.4e-3)
    centre, _ = mc.threshold_bracket([-4e-3, -1e-3], [False, True])
    assert centre == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("levels, decisions", [
    ([1e-3, 2e-3], [True, True]),
    ([1e-3, 2e-3], [False, False]),
    ([1e-3, 2e-3], [True, False]),
    ([1e-3], [True, False]),
])
def test_threshold_that_cannot_be_placed_fails(levels, decisions):
    with pytest.raises(mc.MeasurementError):
        mc.threshold_bracket(levels, decisions)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert mc.worst([0.5e-3, -2e-3, 1e-3]) == pytest.approx(2e-3)
    assert mc.worst([-2e-3, 1e-3, 0.5e-3]) == pytest.approx(2e-3)
    assert mc.worst([1e-3, 3e-3]) == pytest.approx(3e-3)
    assert mc.worst([3e-3, 1e-3]) == pytest.approx(3e-3)
    with pytest.raises(mc.MeasurementError):
        mc.worst([])
    with pytest.raises(mc.MeasurementError):
        mc.worst([1e-3, np.nan])


def test_rising_crossings_skip_falling_edges():
    time = np.linspace(0, 2e-9, 2001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (time - 0.25e-9))
    crossings = mc.rising_crossings(time, wave, 0.35)
    assert crossings == pytest.approx([0.25e-9, 1.25e-9], abs=1e-13)


# reading a search

def search_plot(steps, vdd=VDD):
    """A search run: steps of (code, test, slicer input, decision), one slicer cycle each."""
    period = mc.PERIOD
    time = np.arange(0, (len(steps) + 1) * period, 1e-12)
    columns = {name: np.zeros_like(time) for name in mc.SEARCH_VECTORS}
    for index, (code, test, diff, decision) in enumerate(steps):
        start = 100e-12 + index * period
        here = (time >= start - 200e-12) & (time < start + period - 200e-12)
        pins = mc.signed_to_pins(code)
        for bit, level in zip((5, 4, 3, 2, 1, 0), pins):
            columns[f"v(ofs{bit})"][here] = level * vdd
        columns["v(testp)"][here] = 0.5 + test / 2
        columns["v(testn)"][here] = 0.5 - test / 2
        columns["v(lpf_p)"][here] = 0.5 + diff / 2
        columns["v(lpf_n)"][here] = 0.5 - diff / 2
        clock = (time >= start) & (time < start + period / 2)
        columns["v(ck_slicer)"][clock] = vdd
        settled = (time >= start + 100e-12) & (time < start + period + 100e-12)
        columns["v(bc_dec)"][settled] = vdd * decision
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    return rawfile.Plot("Transient Analysis", names, data)


WALK = [(-5, 0.0, 27.5e-3, 0), (-4, 0.0, 27.5e-3, 0), (-3, 0.0, 27.5e-3, 1)]
STEPS = [(-4, 0.75e-3, 27.8e-3, 0), (-4, 1.1e-3, 29.0e-3, 0), (-4, 1.3e-3, 29.7e-3, 0), (-4, 1.4e-3, 30.1e-3, 1)]


def test_search_reads_codes_inputs_and_decisions():
    search = mc.cycles(search_plot(WALK + STEPS), VDD)
    assert list(search["code"]) == [-5, -4, -3, -4, -4, -4, -4]
    assert search["test"] == pytest.approx([0, 0, 0, 0.75e-3, 1.1e-3, 1.3e-3, 1.4e-3], abs=1e-9)
    assert search["diff"] == pytest.approx([27.5e-3] * 3 + [27.8e-3, 29.0e-3, 29.7e-3, 30.1e-3], abs=1e-9)
    assert list(search["decision"]) == [False, False, True, False, False, False, True]


def test_search_gives_the_offset_with_its_sign():
    result = mc.judge_search("case", mc.cycles(search_plot(WALK + STEPS), VDD))
    assert result["code"] == -4
    assert not result["limit"]
    assert result["threshold"] == pytest.approx(29.9e-3)
    assert result["offset_off"] == pytest.approx(27.5e-3 - 29.9e-3)
    mirrored = [(-code, -test, -diff, 1 - decision) for code, test, diff, decision in WALK + STEPS]
    result = mc.judge_search("case", mc.cycles(search_plot(mirrored), VDD))
    assert result["code"] == 4
    assert result["offset_off"] == pytest.approx(29.9e-3 - 27.5e-3)


def test_search_stepped_at_another_code_than_the_logic_ends_on_fails():
    wrong = [(-3, test, diff, decision) for _, test, diff, decision in STEPS]
    with pytest.raises(mc.MeasurementError, match="stepped"):
        mc.judge_search("case", mc.cycles(search_plot(WALK + wrong), VDD))


def test_search_at_a_code_limit_is_reported():
    walk = [(29, 0.0, 20e-3, 0), (30, 0.0, 20e-3, 0), (31, 0.0, 20e-3, 0)]
    steps = [(31, 30e-3, 45e-3, 0), (31, 60e-3, 70e-3, 1), (31, 45e-3, 62e-3, 1)]
    result = mc.judge_search("case", mc.cycles(search_plot(walk + steps), VDD))
    assert result["limit"]
    assert result["code"] == 31
    assert result["offset_off"] == pytest.approx(20e-3 - 53.5e-3)


def test_search_missing_a_vector_fails():
    plot = search_plot(WALK + STEPS)
    names = [name for name in plot.names if name != "v(ofs3)"]
    data = plot.data[:, [plot.names.index(name) for name in names]]
    with pytest.raises(rawfile.RawError):
        mc.cycles(rawfile.Plot("Transient Analysis", names, data), VDD)


def test_search_without_test_steps_fails():
    with pytest.raises(mc.MeasurementError):
        mc.judge_search("case", mc.cycles(search_plot(WALK), VDD))


# forward signal on

LADDER = """* two lines, one coupled to a neighbour
.subckt channel n_dq n_nb1 n_ck f_dq f_nb1 f_ck ref
rdq_1 n_dq dq_1_0 0.25
ldq_1 dq_1_0 f_dq 1.2e-10
rnb1_1 n_nb1 nb1_1_0 0.25
lnb1_1 nb1_1_0 f_nb1 1.2e-10
knb1_1 ldq_1 lnb1_1 0.08
rck_1 n_ck ck_1_0 0.25
lck_1 ck_1_0 ck_1 1.2e-10
rsck_1_0 ck_1 f_ck 0.5
cdq_0 n_dq ref 2.6e-14
cmnb1_0 n_dq n_nb1 2e-15
cck_0 n_ck ref 3.0e-14
cck_1 ck_1 ref
+ 6.1e-14
.ends channel
"""


def test_line_ladder_keeps_one_line_and_renames_its_ports():
    text = mc.line_ladder(LADDER)
    lines = text.splitlines()
    assert lines[0] == ".subckt channel_line n f ref" and lines[-1] == ".ends channel_line"
    assert lines[1:-1] == ["rck_1 n ck_1_0 0.25", "lck_1 ck_1_0 ck_1 1.2e-10", "rsck_1_0 ck_1 f 0.5",
                           "cck_0 n ref 3.0e-14", "cck_1 ck_1 ref 6.1e-14"]
    assert "dq" not in text and "nb1" not in text


@pytest.mark.parametrize("change, match", [
    ("cck_0 n_ck ref 3.0e-14", "cmck_0 n_ck n_dq 3.0e-14"),
    ("knb1_1 ldq_1 lnb1_1 0.08", "knb1_1 ldq_1 lck_1 0.08"),
    ("rsck_1_0 ck_1 f_ck 0.5", "rsck_1_0 ck_1 f_ck 0.5 tc=1"),
    (".subckt channel n_dq", ".subckt lines n_dq"),
])
def test_line_ladder_that_is_coupled_or_garbled_fails(change, match):
    with pytest.raises(mc.MeasurementError):
        mc.line_ladder(LADDER.replace(change, match))
    with pytest.raises(mc.MeasurementError, match="no ports"):
        mc.line_ladder(LADDER, line="clock")


def test_line_ladder_reads_the_committed_channel():
    text = mc.line_ladder((ROOT / "bench" / "channel.sp").read_text())
    body = text.splitlines()[1:-1]
    total = sum(float(line.split()[3]) for line in body if line.split()[0].startswith("cck_"))
    assert 1.4e-12 < total < 1.7e-12
    series = sum(float(line.split()[3]) for line in body if re.match(r"rck_\d+$", line.split()[0]))
    assert series == pytest.approx(6.0, rel=0.01)


def test_forward_current_starts_at_its_mean_and_follows_the_prbs():
    stop = 20 * mc.UI
    edges = mc.forward_edges(8e-3, stop)
    assert mc.forward_current(8e-3, edges, [0.0])[0] == pytest.approx(4e-3, rel=1e-6)
    bits = mc.prbs(7, 19, mc.FORWARD_SEED)
    assert bits.min() == 0 and bits.max() == 1
    middles = mc.FORWARD_START + (np.arange(19) + 0.5) * mc.UI
    assert mc.forward_current(8e-3, edges, middles) == pytest.approx(np.where(bits, 0.0, 8e-3), abs=5e-6)
    assert all(abs(step) == pytest.approx(8e-3) for _, step in edges[1:])


def test_forward_edges_take_as_long_as_the_linear_ramp():
    edges = mc.forward_edges(8e-3, 20 * mc.UI)
    centre, step = edges[1]
    time = np.linspace(centre - 30e-12, centre + 30e-12, 60001)
    current = mc.forward_current(8e-3, [(centre, step)], time) - 4e-3
    fraction = current / step
    rise = time[np.argmax(fraction >= 0.9)] - time[np.argmax(fraction >= 0.1)]
    assert rise == pytest.approx(0.8 * mc.FORWARD_EDGE, rel=0.01)


def test_forward_sources_write_every_edge():
    lines = mc.forward_sources(20 * mc.UI)
    pad = [line for line in lines[:lines.index(next(l for l in lines if l.startswith("brep")))]]
    assert pad[0] == f"bpad pad 0 i = {4e-3:.6g}"
    assert sum(line.count("tanh") for line in pad) == len(mc.forward_edges(8e-3, 20 * mc.UI))


def test_pair_estimate_follows_the_input_pair_with_its_sign():
    assert mc.pair_estimate({"ninp": 10e-3, "ninn": 0.0}) == pytest.approx(10e-3)
    assert mc.pair_estimate({"ninp": 0.0, "ninn": 10e-3}) == pytest.approx(-10e-3)
    assert mc.pair_estimate({"nlatn": 10e-3, "nlatp": 0.0}) == pytest.approx(2.2e-3)
    assert mc.pair_estimate({"ninp": 4e-3, "ninn": 4e-3, "nother": 0.1}) == pytest.approx(0.0)


def forward_runs(offset, leak, threshold, flipped=(), code=-4):
    time = np.arange(0, 3e-9, 1e-12)
    echo = 5e-3 * np.sin(2 * np.pi * 1.3e9 * time)
    added = offset + leak / 2 * np.sin(2 * np.pi * 1e9 * time)
    clock = np.where((time % mc.PERIOD) < mc.PERIOD / 2, VDD, 0.0)
    clock[time < 100e-12] = 0.0
    diff = echo + added
    decision = np.zeros_like(time)
    for edge in np.arange(0, 3e-9, mc.PERIOD):
        level = np.interp(edge, time, diff)
        decided = (level > threshold) != any(abs(edge - flip) < 1e-13 for flip in flipped)
        decision[(time >= edge + 100e-12) & (time < edge + mc.PERIOD + 100e-12)] = VDD * decided
    codes = np.full(time.size, code)
    run = {"time": time, "clock": clock, "decision": decision, "diff": diff, "code": codes}
    reference = {"time": time, "clock": clock, "decision": decision, "diff": echo, "code": codes * 0}
    return run, reference


def test_forward_offset_and_leak_are_what_mismatch_adds():
    run, reference = forward_runs(offset=3e-3, leak=2e-3, threshold=1e-3)
    searched = {"threshold": 1e-3, "resolution": 0.2e-3, "code": -4}
    result = mc.judge_forward("case", run, reference, searched, VDD, 0.45e-9, 2.45e-9)
    assert result["offset_on"] == pytest.approx(2e-3, abs=0.02e-3)
    assert result["leak"] == pytest.approx(2e-3, rel=0.01)
    assert result["forward_cycles"] == 4
    result = mc.judge_forward("case", reference, run, {"threshold": -1e-3, "resolution": 0.2e-3, "code": 0}, VDD,
                              0.45e-9, 2.45e-9)
    assert result["offset_on"] == pytest.approx(-2e-3, abs=0.02e-3)


def test_forward_decision_against_the_threshold_is_counted_and_bounds_the_offset():
    run, reference = forward_runs(offset=3e-3, leak=2e-3, threshold=1e-3, flipped=(1.0e-9,))
    level = np.interp(1.0e-9, run["time"], run["diff"])
    assert level > 6e-3
    result = mc.judge_forward("case", run, reference, {"threshold": 1e-3, "resolution": 0.2e-3, "code": -4}, VDD,
                              0.45e-9, 2.45e-9)
    assert result["against"] == 1
    assert result["offset_on"] == pytest.approx(2e-3, abs=0.02e-3)
    assert result["bound"] == pytest.approx(level - 3e-3, abs=0.02e-3)
    result["seed"], result["resolution"] = 1, 0.2e-3
    assert mc.trimmed_offset([result]) == pytest.approx(level - 3e-3, abs=0.02e-3)


def test_forward_decisions_that_agree_prove_nothing():
    run, reference = forward_runs(offset=3e-3, leak=2e-3, threshold=1e-3)
    result = mc.judge_forward("case", run, reference, {"threshold": 1e-3, "resolution": 0.2e-3, "code": -4}, VDD,
                              0.45e-9, 2.45e-9)
    assert result["against"] == 0
    assert result["bound"] == 0.0


def test_contradiction_bound_takes_the_level_beyond_zero_on_the_side_the_threshold_moved():
    # a zero at 5 mV puts the threshold above 5 mV, 4 mV from the zero level of 1 mV
    assert mc.contradiction_bound([5e-3, 1e-3, -2e-3], [False, True, False], 1e-3, 0.0, 0.5e-3) == \
        (1, pytest.approx(4e-3))
    # mirrored: a one at -6 mV puts it below -6 mV, 5 mV from the zero level of -1 mV
    assert mc.contradiction_bound([-6e-3, -1e-3, 2e-3], [True, False, True], -1e-3, 0.0, 0.5e-3) == \
        (1, pytest.approx(5e-3))
    # a threshold moved towards the zero level proves no offset
    assert mc.contradiction_bound([2e-3], [False], 4e-3, 0.0, 0.5e-3) == (1, 0.0)
    # inside the clearance a decision is not held against the threshold
    assert mc.contradiction_bound([0.4e-3, -0.4e-3], [False, True], 0.0, 0.0, 0.5e-3) == (0, 0.0)


def test_contradiction_bound_is_the_largest_in_either_order():
    levels, decisions = [5e-3, -7e-3], [False, True]
    assert mc.contradiction_bound(levels, decisions, 0.0, 0.0, 0.5e-3) == (2, pytest.approx(7e-3))
    assert mc.contradiction_bound(levels[::-1], decisions[::-1], 0.0, 0.0, 0.5e-3) == (2, pytest.approx(7e-3))
    levels, decisions = [9e-3, -3e-3], [False, True]
    assert mc.contradiction_bound(levels, decisions, 0.0, 0.0, 0.5e-3) == (2, pytest.approx(9e-3))
    assert mc.contradiction_bound(levels[::-1], decisions[::-1], 0.0, 0.0, 0.5e-3) == (2, pytest.approx(9e-3))


@pytest.mark.parametrize("levels, decisions, zero", [
    ([1e-3, 2e-3], [True], 0.0),
    ([], [], 0.0),
    ([1e-3, np.nan], [True, False], 0.0),
    ([1e-3, 2e-3], [True, False], np.nan),
    ([1e-3, 2e-3], [0.7, 0.0], 0.0),
])
def test_contradiction_bound_of_garbled_input_fails(levels, decisions, zero):
    with pytest.raises(mc.MeasurementError):
        mc.contradiction_bound(levels, decisions, zero, 0.0, 0.5e-3)


def test_trimmed_offset_takes_the_bound_where_it_is_larger_in_either_order():
    plain = {"offset_on": -3e-3, "resolution": 0.25e-3, "bound": 0.0}
    proven = {"offset_on": 1e-3, "resolution": 0.25e-3, "bound": 6e-3}
    small = {"offset_on": 1e-3, "resolution": 0.25e-3, "bound": 2e-3}
    assert mc.trimmed_offset([plain, proven]) == pytest.approx(6e-3)
    assert mc.trimmed_offset([proven, plain]) == pytest.approx(6e-3)
    assert mc.trimmed_offset([plain, small]) == pytest.approx(3.25e-3)
    assert mc.trimmed_offset([small, plain]) == pytest.approx(3.25e-3)
    with pytest.raises(mc.MeasurementError):
        mc.trimmed_offset([])


def test_forward_run_at_another_code_or_too_short_fails():
    run, reference = forward_runs(offset=3e-3, leak=2e-3, threshold=1e-3)
    with pytest.raises(mc.MeasurementError, match="code -4"):
        mc.judge_forward("case", run, reference, {"threshold": 1e-3, "resolution": 0.2e-3, "code": 4}, VDD,
                         0.45e-9, 2.45e-9)
    with pytest.raises(mc.MeasurementError, match="expected"):
        mc.judge_forward("case", run, reference, {"threshold": 1e-3, "resolution": 0.2e-3, "code": -4}, VDD,
                         0.45e-9, 0.95e-9)
    with pytest.raises(mc.MeasurementError, match="expected"):
        mc.judge_forward("case", run, reference, {"threshold": 1e-3, "resolution": 0.2e-3, "code": -4}, VDD,
                         0.45e-9, 1.45e-9, count=3)


def test_forward_waves_read_the_code_and_fail_when_cut_short():
    time = np.arange(0, 2e-9, 1e-12)
    pins = mc.signed_to_pins(-6)
    columns = {"v(ck_slicer)": np.zeros_like(time), "v(bc_dec)": np.zeros_like(time),
               "v(lpf_p)": np.full_like(time, 0.51), "v(lpf_n)": np.full_like(time, 0.5)}
    for bit, level in zip((5, 4, 3, 2, 1, 0), pins):
        columns[f"v(ofs{bit})"] = np.where(time > 30e-12, level * VDD, 0.0)
    plot = rawfile.Plot("Transient Analysis", ["time", *columns], np.column_stack([time, *columns.values()]))
    result = mc.waves("case", plot, VDD, 1.9e-9)
    assert result["code"][0] == 0 and result["code"][-1] == -6
    assert result["diff"] == pytest.approx(np.full(time.size, 0.01))
    with pytest.raises(mc.MeasurementError, match="stopped"):
        mc.waves("case", plot, VDD, 2.5e-9)

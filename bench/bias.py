#!/usr/bin/env python3
"""Start-up of the bias block's constant-gm reference and the filter tail spread over fixed mismatch seeds."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from navduo import rawfile, spicerun  # noqa: E402
import slicer_mc  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "bias_start.sp"
SEEDS = range(1, 31)
SIGMA_ONE_FIN = slicer_mc.SIGMA_ONE_FIN
# the constant-gm reference with its start-up, the back-channel line, and the filter's devices that
# vb_bc biases. The replica loops, their amplifier bias (nbiasp, nbiasn) and the swing reference reach
# neither figure, and with them seeded the loops' wake from a dead reference stalls the time step in a
# few seeds, so they keep their nominal devices here.
REFERENCE_DEVICES = ("ngma", "ngmb", "ngmpa", "ngmpb", "ngmsuoff", "ngmsu", "nienbcp", "nienbcn", "ntnbc",
                     "ntpbc", "nupbc", "nmbc", "ndbc", "noffbc")
TAIL_DEVICES = ("ntail1", "ntail2", "ntailf", "ntailc1", "ntailc2")
FIRST_TAIL = "ntail1"
SAVED = {"startup": "@n.xbias.ngmsu[ids]", "reference": "@n.xbias.ngmb[ids]", "tail": f"@n.xlpf.{FIRST_TAIL}[ids]"}
# the reference's own nodes in their zero-current state: pmos gates at the supply, the rest at vss
ZERO_STATE = {"gmp": 1.0, "gbc": 1.0, "gma": 0.0, "gms": 0.0, "gmsu": 0.0}

# runs: level 1 holds the supply and starts from the zero-current state, level 0 ramps the supply
STARTS = {
    "zero_state": {"level": 1, "ramp": 1e-9, "stop": 60e-9, "step": 0.2e-9},
    "ramp_10ns": {"level": 0, "ramp": 10e-9, "stop": 60e-9, "step": 0.2e-9},
    "ramp_1us": {"level": 0, "ramp": 1e-6, "stop": 1.3e-6, "step": 1e-9},
}
# the slow ramp runs the nominal block alone, since it only asks whether the reference comes up on a
# slow supply, and every seed's settled start-up current is covered by the two short starts
NOMINAL_ONLY = ("ramp_1us",)
# integration methods, each tried when ngspice gives up on the one before. The replica loops wake
# with the reference, and in a few seeds gear stalls its time step there while trap runs through
METHODS = ("gear", "trap")
# a reference is settled when its current moved less than this over the last tenth of the run
SETTLED = 0.01
# a reference below this share of its nominal settled current has not started
STARTED = 0.5


class MeasurementError(Exception):
    pass


def seeded_cells(text, seed):
    """bias and lpf of a netlist renamed for one seed, with threshold mismatch on the reference's devices
    and on the filter's tails. Seed 0 is the nominal block."""
    lines = slicer_mc.join_continuations(text)
    rng = np.random.default_rng(seed)
    out = []
    current = None
    found = {"bias": set(), "lpf": set()}
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1:
            current = tokens[1].lower() if tokens[1].lower() in found else None
            if current:
                out.append(" ".join([tokens[0], f"{current}_seed{seed}", *tokens[2:]]))
            continue
        if current is None:
            continue
        if head == ".ends":
            out.append(f".ends {current}_seed{seed}")
            current = None
            continue
        if head and head[0] == "x":
            raise MeasurementError(f"instance {tokens[0]} inside {current} would escape the mismatch")
        if head in (REFERENCE_DEVICES if current == "bias" else TAIL_DEVICES):
            found[current].add(head)
            if seed:
                body, _, comment = line.partition("$")
                try:
                    fins = slicer_mc.device_fins(body)
                except slicer_mc.MeasurementError as error:
                    raise MeasurementError(str(error)) from error
                value = rng.normal(0.0, SIGMA_ONE_FIN / math.sqrt(fins))
                line = f"{body.rstrip()} delvtrand={value:.6g}" + (f"  ${comment}" if comment else "")
        out.append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    missing = sorted(set(REFERENCE_DEVICES) - found["bias"]) + sorted(set(TAIL_DEVICES) - found["lpf"])
    if missing:
        raise MeasurementError("no device " + ", ".join(missing) + " in the netlist")
    return out


def seed_include(text, seed, zero_state, vdd):
    """Text of bias_seed.inc: the bias block and filter of one seed, with the currents the bench reads."""
    lines = [f"* bias block and filter of bias_start.sp at seed {seed}, written by bench/bias.py"]
    lines += seeded_cells(text, seed)
    lines.append(f"xbias vref vdd vdd vdd vdd vdd vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux "
                 f"vb_ckbuf vdd 0 bias_seed{seed}")
    lines.append(f"xlpf cm cm vb_bc outp outn vdd 0 lpf_seed{seed}")
    if zero_state:
        lines.append(".ic " + " ".join(f"v(xbias.{node})={level * vdd:.4g}" for node, level in ZERO_STATE.items()))
    lines.append(f".save {' '.join(SAVED.values())}")
    return "\n".join(lines) + "\n"


def settled_value(time, wave, stop, name):
    """Last value of a waveform that has settled over the last tenth of the run."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.isfinite(wave).all():
        raise MeasurementError(f"{name}: waveform is empty, garbled or differs in length from its time")
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"{name}: transient stopped at {time[-1]:.4e} s")
    last = wave[-1]
    earlier = np.interp(time[-1] - 0.1 * stop, time, wave)
    if abs(last - earlier) > SETTLED * max(abs(last), 1e-12):
        raise MeasurementError(f"{name}: {abs(earlier):.4e} A then {abs(last):.4e} A, not settled")
    return float(last)


def startup_share(startup, reference, nominal, name):
    """Start-up current as a percentage of the reference current; a reference that never started fails."""
    values = (startup, reference, nominal)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasurementError(f"{name}: currents not finite")
    if not nominal > 0:
        raise MeasurementError(f"{name}: no nominal reference current")
    if abs(reference) < STARTED * nominal:
        raise MeasurementError(f"{name}: reference at {abs(reference):.3e} A against {nominal:.3e} A, not started")
    return abs(startup) / abs(reference) * 100


def worst_share(shares):
    """Largest share and its key from a mapping of start-up shares."""
    if not shares:
        raise MeasurementError("no start-up shares")
    for key, value in shares.items():
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"start-up share of {key} is {value}")
    key = max(shares, key=lambda name: shares[name])
    return shares[key], key


def spread(values):
    """Sigma in percent of the mean, minimum and maximum."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.isfinite(values).all() or values.mean() <= 0:
        raise MeasurementError("fewer than two valid currents for a spread")
    return float(values.std(ddof=1) / values.mean() * 100), float(values.min()), float(values.max())


def run_start(corner, name, settings, text, seed):
    """Settled start-up, reference and first tail currents of one seed after one start."""
    label = f"{name} seed {seed}"
    directory = corner.dir / "bias" / f"{name}_seed{seed:02d}"
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "bias_seed.inc").write_text(seed_include(text, seed, settings["level"] == 1, corner.vdd))
    vectors = {key: f"i({saved})" for key, saved in SAVED.items()}
    spicerun.write_corner(directory, corner)
    deck = spicerun.plain_deck(DECK, **{key: f"{value:g}" for key, value in settings.items()})
    for index, method in enumerate(METHODS):
        if deck.count(".options method=gear") != 1:
            raise MeasurementError(f"{DECK} does not set method=gear exactly once")
        try:
            plots = spicerun.run(deck.replace(".options method=gear", f".options method={method}"), "start",
                                 directory, required=list(vectors.values()))
            break
        except spicerun.SimulationError:
            log = directory / "start.log"
            text = log.read_text(errors="replace").lower() if log.is_file() else ""
            if "timestep too small" not in text or index == len(METHODS) - 1:
                raise
            log.rename(directory / f"start_{method}.log")
    plot = plots[-1]
    time = np.real(plot["time"])
    currents = {key: settled_value(time, np.real(plot[vector]), settings["stop"], label)
                for key, vector in vectors.items()}
    currents["retries"] = index
    return currents


def main():
    try:
        corner = spicerun.Corner()
        text = corner.netlist.read_text()
        runs = {}
        for name, settings in STARTS.items():
            seeds = [0] if name in NOMINAL_ONLY else [0, *SEEDS]
            runs[name] = {seed: run_start(corner, name, settings, text, seed) for seed in seeds}
        nominal = abs(runs["zero_state"][0]["reference"])
        shares = {}
        for name, currents in runs.items():
            for seed, values in currents.items():
                shares[(name, seed)] = startup_share(values["startup"], values["reference"], nominal,
                                                     f"{name} seed {seed}")
        seeded = {key: value for key, value in shares.items() if key[0] == "zero_state" and key[1] != 0}
        seed_worst, seed_key = worst_share(seeded)
        start_worst, start_key = worst_share(shares)
        tails = [abs(runs["zero_state"][seed]["tail"]) for seed in SEEDS]
        sigma, low, high = spread(tails)
        references = [abs(runs["zero_state"][seed]["reference"]) for seed in SEEDS]
        reference_sigma, _, _ = spread(references)
    except (spicerun.SimulationError, rawfile.RawError, MeasurementError, OSError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1

    for seed in SEEDS:
        values = runs["zero_state"][seed]
        print(f"seed {seed:2d}: reference {abs(values['reference']) * 1e6:6.3f} uA, start-up "
              f"{abs(values['startup']) * 1e9:8.4f} nA, first tail {abs(values['tail']) * 1e6:6.2f} uA")
    print(f"bias: worst seed {seed_key[1]}, worst start {start_key[0]} at seed {start_key[1]}", file=sys.stderr)
    print(f"seeds = {len(SEEDS)}")
    print(f"reference_ua = {nominal * 1e6:.3f}")
    print(f"startup_share_seeds_pct = {seed_worst:.4f}")
    print(f"startup_share_pct = {start_worst:.4f}")
    for name in STARTS:
        share, _ = worst_share({key: value for key, value in shares.items() if key[0] == name})
        print(f"startup_share_{name}_pct = {share:.4f}")
    print(f"method_retries = {sum(values['retries'] for currents in runs.values() for values in currents.values())}")
    print(f"reference_sigma_pct = {reference_sigma:.2f}")
    print(f"tail_nominal_ua = {abs(runs['zero_state'][0]['tail']) * 1e6:.2f}")
    print(f"tail_sigma_pct = {sigma:.2f}")
    print(f"tail_min_ua = {low * 1e6:.2f}")
    print(f"tail_max_ua = {high * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

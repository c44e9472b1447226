"""Supply current of a neighbour slice, as a PWL current source for the benches."""

import numpy as np

from navduo.prbs import prbs

DC_CURRENT = 20e-3
DATA_SWING = 4e-3
DATA_RATE = 2e9
DATA_EDGE = 30e-12
SPIKE_PEAK = 10e-3
SPIKE_WIDTH = 25e-12
SPIKE_PERIOD = 125e-12
PRBS_ORDER = 15

# a different PRBS seed for each neighbour
SEEDS = {1: 0x1D2B, 2: 0x6A51}


def data_current(times, stop, seed):
    """The 4 mApp component, centred on zero, following a 2 Gb/s PRBS with linear edges."""
    count = int(np.ceil(stop * DATA_RATE)) + 1
    levels = np.where(prbs(PRBS_ORDER, count, seed) == 1, DATA_SWING / 2, -DATA_SWING / 2)
    knots_t = [0.0]
    knots_i = [levels[0]]
    for index in range(1, count):
        start = index / DATA_RATE
        knots_t += [start, start + DATA_EDGE]
        knots_i += [levels[index - 1], levels[index]]
    return np.interp(times, knots_t, knots_i)


def spike_current(times):
    """Triangles 25 ps wide and 10 mA high, starting at every 4 GHz clock edge."""
    phase = np.mod(times, SPIKE_PERIOD)
    rise = SPIKE_WIDTH / 2
    return SPIKE_PEAK * np.clip(1 - abs(phase - rise) / rise, 0, None)


def breakpoints(stop):
    edges = np.arange(0, stop, SPIKE_PERIOD)
    spikes = np.concatenate([edges, edges + SPIKE_WIDTH / 2, edges + SPIKE_WIDTH])
    bits = np.arange(1, int(np.ceil(stop * DATA_RATE)) + 1) / DATA_RATE
    data = np.concatenate([bits, bits + DATA_EDGE])
    times = np.unique(np.round(np.concatenate([[0.0, stop], spikes, data]), 15))
    return times[times <= stop]


def waveform(stop, neighbour):
    """Times and currents of one neighbour up to `stop`; exact, since every part is piecewise linear."""
    times = breakpoints(stop)
    current = DC_CURRENT + data_current(times, stop, SEEDS[neighbour]) + spike_current(times)
    return times, current


def source_lines(name, plus, minus, stop, neighbour, breakpoints=True):
    """SPICE lines of a PWL source drawing the neighbour's current from `plus` into `minus`.

    Without breakpoints the source is a B source of the same PWL in time, named with a b.
    """
    times, current = waveform(stop, neighbour)
    if not breakpoints:
        return timed_lines("b" + name[1:], plus, minus, times, current)
    lines = [f"{name} {plus} {minus} pwl("]
    pairs = [f"{t:.5e} {i:.5e}" for t, i in zip(times, current)]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return lines


def timed_lines(name, plus, minus, times, current):
    """A B source whose current is a PWL in time, which ngspice steps through without breakpoints."""
    if not name.lower().startswith("b"):
        raise ValueError(f"a B source's name must start with b, not {name}")
    if len(times) != len(current) or len(times) < 2 or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} needs two or more points at rising times")
    lines = [f"{name} {plus} {minus} i=pwl(time"]
    pairs = [f"{t:.7e}, {i:.6g}" for t, i in zip(times, current)]
    for start in range(0, len(pairs), 8):
        lines.append("+ , " + ", ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return lines

#!/usr/bin/env python3
"""Die-to-die channel model and its RLGC ladder; run it to rewrite bench/channel.sp.

Z0 and the delay are met at 8 GHz. The skin branch's internal inductance is part of the
8 GHz series inductance, so below 8 GHz the lines are slower and higher in impedance.
"""

import pathlib
import sys

import numpy as np
from scipy import linalg, optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
LADDER_PATH = ROOT / "bench" / "channel.sp"

# per unit length (per mm)
Z0 = 50.0
EPS_EFF = 3.6
LENGTH_MM = 12.0
R_DC = 0.5
R_SKIN_8G = 4.56
LOSS_TANGENT = 0.015
F_REF = 8e9
NEXT_8G_DB = -30.0

SECTIONS = 24
LIGHT_MM_PER_S = 299792458e3

# corner frequencies of the skin and dielectric branches
SKIN_CORNERS = np.array([0.05e9, 0.3e9, 1.5e9, 7e9, 35e9])
DIELECTRIC_CORNERS = np.array([0.2e9, 2e9, 20e9, 200e9])
FIT_BAND = (10e6, 40e9)

LINES = ["dq", "nb1", "nb2", "ck"]
NEIGHBOUR_COUNT = {"dq": 2, "nb1": 1, "nb2": 1, "ck": 0}
PORTS = ["n_dq", "n_nb1", "n_nb2", "n_ck", "f_dq", "f_nb1", "f_nb2", "f_ck"]


def delay_per_mm():
    return np.sqrt(EPS_EFF) / LIGHT_MM_PER_S


def skin_target(freq):
    """Causal skin impedance R_DC*sqrt(1 + jf/fc), with fc set by R_SKIN_8G."""
    ratio = R_SKIN_8G / R_DC
    x_ref = np.sqrt((2 * ratio**2 - 1) ** 2 - 1)
    corner = F_REF / x_ref
    return R_DC * np.sqrt(1 + 1j * np.asarray(freq) / corner)


# non-negative least squares at fixed corners keeps every branch passive
def _fit_real(freq, target, corners, shape):
    basis = np.array([shape(freq, corner) for corner in corners]).T
    weights = 1 / target
    values, _ = optimize.nnls(basis * weights[:, None], np.ones_like(target))
    return values


def _highpass_real(freq, corner):
    x = freq / corner
    return x**2 / (1 + x**2)


def branch_values():
    """Element values per mm: series R0 and L0, skin R||L pairs, shunt C0 and R-C pairs, coupling."""
    freq = np.geomspace(*FIT_BAND, 200)
    skin_rise = skin_target(freq).real - R_DC
    skin_r = _fit_real(freq, skin_rise, SKIN_CORNERS, _highpass_real)
    skin_l = skin_r / (2 * np.pi * SKIN_CORNERS)

    # a series R-C branch of corner fk has G = (Ck*2*pi*fk) * x^2/(1+x^2)
    loss_target = 2 * np.pi * freq * (delay_per_mm() / Z0) * LOSS_TANGENT
    conductance = _fit_real(freq, loss_target, DIELECTRIC_CORNERS, _highpass_real)
    diel_c = conductance / (2 * np.pi * DIELECTRIC_CORNERS)
    diel_r = 1 / conductance

    omega = 2 * np.pi * F_REF
    values = {
        "r0": R_DC,
        "skin_r": skin_r,
        "skin_l": skin_l,
        "diel_r": diel_r,
        "diel_c": diel_c,
    }
    values["l0"] = Z0 * delay_per_mm() - _skin(values, F_REF).imag / omega
    values["c0"] = delay_per_mm() / Z0 - _dielectric(values, F_REF).imag / omega
    values["coupling"] = coupling_for_next(values)
    return values


def _skin(values, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)[..., None]
    return np.sum(values["skin_r"] * s * values["skin_l"] / (values["skin_r"] + s * values["skin_l"]), axis=-1)


def _dielectric(values, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)[..., None]
    return np.sum(s * values["diel_c"] / (1 + s * values["diel_r"] * values["diel_c"]), axis=-1)


def series_impedance(values, freq):
    """Self series impedance per mm of one line."""
    return values["r0"] + 2j * np.pi * freq * values["l0"] + _skin(values, freq)


def shunt_admittance(values, freq):
    """Admittance per mm of one line to ref, without its coupling capacitors."""
    return 2j * np.pi * freq * values["c0"] + _dielectric(values, freq)


def mutual_terms(values):
    """Mutual inductance and capacitance per mm between the data line and each neighbour."""
    k = values["coupling"]
    return k * Z0 * delay_per_mm(), k * delay_per_mm() / Z0


def _line_matrices(values, freq, coupled):
    z_self = series_impedance(values, freq)
    y_self = shunt_admittance(values, freq)
    if not coupled:
        return np.array([[z_self]]), np.array([[y_self]])
    l_mutual, c_mutual = mutual_terms(values)
    omega = 2 * np.pi * freq
    # lines in order dq, nb1, nb2; the neighbours couple to dq only, and the
    # diagonal of the capacitance matrix keeps the self capacitance of one line
    z = np.diag([z_self] * 3).astype(complex)
    y = np.diag([y_self] * 3).astype(complex)
    for neighbour in (1, 2):
        z[0, neighbour] = z[neighbour, 0] = 1j * omega * l_mutual
        y[0, neighbour] = y[neighbour, 0] = -1j * omega * c_mutual
    return z, y


def _line_sparameters(z, y, length, reference=50.0):
    """S-matrix of a multiconductor line, near ports first, from its chain matrix."""
    count = z.shape[0]
    zero = np.zeros_like(z)
    chain = linalg.expm(-np.block([[zero, z], [y, zero]]) * length)
    a, b = chain[:count, :count], chain[:count, count:]
    c, d = chain[count:, :count], chain[count:, count:]
    unit = np.eye(count)
    scale = 1 / (2 * np.sqrt(reference))
    incident = scale * np.block([[unit, reference * unit], [a - reference * c, b - reference * d]])
    reflected = scale * np.block([[unit, -reference * unit], [a + reference * c, b + reference * d]])
    return reflected @ np.linalg.inv(incident)


def sparameter_matrix(freqs, values=None):
    """8-port S-matrices (ports in PORTS order, 50 ohm) of the distributed model."""
    values = branch_values() if values is None else values
    freqs = np.asarray(freqs, dtype=float)
    result = np.zeros((len(freqs), 8, 8), dtype=complex)
    near = [0, 1, 2]
    far = [4, 5, 6]
    for index, freq in enumerate(freqs):
        z, y = _line_matrices(values, freq, coupled=True)
        trio = _line_sparameters(z, y, LENGTH_MM)
        order = near + far
        result[index][np.ix_(order, order)] = trio
        z, y = _line_matrices(values, freq, coupled=False)
        single = _line_sparameters(z, y, LENGTH_MM)
        result[index][np.ix_([3, 7], [3, 7])] = single
    return result


def sparameters(freqs, values=None):
    """The distributed model as a scikit-rf network, for the statistical model."""
    import skrf

    frequency = skrf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="hz")
    network = skrf.Network(frequency=frequency, s=sparameter_matrix(freqs, values), z0=50.0)
    network.name = "channel"
    network.port_names = PORTS
    return network


def coupling_for_next(values):
    """Coupling factor (Lm/L = Cm/C at 8 GHz) that gives NEXT_8G_DB from one neighbour."""
    target = 10 ** (NEXT_8G_DB / 20)

    def error(k):
        trial = dict(values, coupling=k)
        z, y = _line_matrices(trial, F_REF, coupled=True)
        return abs(_line_sparameters(z, y, LENGTH_MM)[0, 1]) - target

    return optimize.brentq(error, 1e-3, 0.3, xtol=1e-9)


def _number(value):
    return f"{value:.6e}"


def ladder_text(values=None):
    values = branch_values() if values is None else values
    step = LENGTH_MM / SECTIONS
    l_mutual, c_mutual = mutual_terms(values)
    lines = [
        "* generated by bench/channel.py; regenerate with build/venv/bin/python bench/channel.py",
        f"* {LENGTH_MM:g} mm in {SECTIONS} sections; bench elements, not scaled by rscale or cscale",
        ".subckt channel " + " ".join(PORTS) + " ref",
    ]

    def node(line, index):
        if index == 0:
            return f"n_{line}"
        if index == SECTIONS:
            return f"f_{line}"
        return f"{line}_{index}"

    for section in range(1, SECTIONS + 1):
        lines.append(f"* section {section}")
        for line in LINES:
            start, end = node(line, section - 1), node(line, section)
            inner = [f"{line}_{section}_{k}" for k in range(len(values["skin_r"]) + 1)]
            lines.append(f"r{line}_{section} {start} {inner[0]} {_number(values['r0'] * step)}")
            chain = inner[1:] + [end]
            lines.append(f"l{line}_{section} {inner[0]} {chain[0]} {_number(values['l0'] * step)}")
            for k, (r_skin, l_skin) in enumerate(zip(values["skin_r"], values["skin_l"])):
                a, b = chain[k], chain[k + 1]
                lines.append(f"rs{line}_{section}_{k} {a} {b} {_number(r_skin * step)}")
                lines.append(f"ls{line}_{section}_{k} {a} {b} {_number(l_skin * step)}")
        for neighbour in ("nb1", "nb2"):
            factor = l_mutual / values["l0"]
            lines.append(f"k{neighbour}_{section} ldq_{section} l{neighbour}_{section} {factor:.6f}")

    for index in range(SECTIONS + 1):
        weight = 0.5 if index in (0, SECTIONS) else 1.0
        lines.append(f"* shunt {index}")
        for line in LINES:
            here = node(line, index)
            ground = values["c0"] - NEIGHBOUR_COUNT[line] * c_mutual
            lines.append(f"c{line}_{index} {here} ref {_number(ground * step * weight)}")
            for k, (r_diel, c_diel) in enumerate(zip(values["diel_r"], values["diel_c"])):
                mid = f"{line}_{index}_d{k}"
                lines.append(f"rd{line}_{index}_{k} {here} {mid} {_number(r_diel / (step * weight))}")
                lines.append(f"cd{line}_{index}_{k} {mid} ref {_number(c_diel * step * weight)}")
        for neighbour in ("nb1", "nb2"):
            lines.append(f"cm{neighbour}_{index} {node('dq', index)} {node(neighbour, index)} "
                         f"{_number(c_mutual * step * weight)}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def main():
    text = ladder_text()
    LADDER_PATH.write_text(text)
    count = sum(1 for line in text.splitlines() if line and line[0] in "rlckRLCK")
    print(f"wrote {LADDER_PATH} with {count} elements")


if __name__ == "__main__":
    sys.exit(main())

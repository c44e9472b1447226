"""The data line and one neighbour as a vector-fitted scikit-rf network.

The S-parameters come from the per-unit-length model in bench/channel.py, the same one
that generates the ladder, at its 12 mm unless another length is given. The paths from one
end to the other lose their ideal delay before the fit and get it back afterwards, so the
fit needs few poles.
"""

import functools
import importlib.util
import warnings

import numpy as np
import skrf

from navduo.spicerun import ROOT


def _load_generator():
    spec = importlib.util.spec_from_file_location("navduo_channel_generator", ROOT / "bench" / "channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = _load_generator()

# the second neighbour and the clock line are left matched in 50 ohm
PORTS = ["n_dq", "n_nb1", "f_dq", "f_nb1"]
FAR_END = np.array([False, False, True, True])
REFERENCE_OHM = 50.0
LENGTH_MM = generator.LENGTH_MM
DELAY = generator.LENGTH_MM * generator.delay_per_mm()

# lane terminations away from the slice
FAR_OHM = 50.0
FAR_FARAD = 150e-15
NEIGHBOUR_OHM = 50.0
NEIGHBOUR_FARAD = 150e-15

FIT_FREQ = np.concatenate([np.geomspace(1e6, 100e6, 21)[:-1], np.arange(100e6, 40e9 + 1, 100e6)])
REAL_POLES = 2
COMPLEX_POLES = 16


def line_delay(length_mm=LENGTH_MM):
    return length_mm * generator.delay_per_mm()


def crossing(freq, length_mm=LENGTH_MM):
    """Ideal delay of the paths from one end to the other, 1 elsewhere, shape (f, 4, 4)."""
    across = FAR_END[:, None] != FAR_END[None, :]
    phase = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) * line_delay(length_mm))
    return np.where(across[None], phase[:, None, None], 1.0 + 0j)


def sparameters(freq, length_mm=LENGTH_MM):
    """S-matrices of the data line and both neighbours, ports n_dq n_nb1 n_nb2 f_dq f_nb1 f_nb2.

    The same telegrapher's equations as the generator's, solved for all frequencies at once
    through the eigenvalues of the chain exponent.
    """
    freq = np.asarray(freq, dtype=float)
    values = generator.branch_values()
    omega = 2 * np.pi * freq
    z_self = generator.series_impedance(values, freq)
    y_self = generator.shunt_admittance(values, freq)
    l_mutual, c_mutual = generator.mutual_terms(values)
    count = 3
    z = np.zeros((freq.size, count, count), dtype=complex)
    y = np.zeros_like(z)
    for line in range(count):
        z[:, line, line] = z_self
        y[:, line, line] = y_self
    for neighbour in (1, 2):
        z[:, 0, neighbour] = z[:, neighbour, 0] = 1j * omega * l_mutual
        y[:, 0, neighbour] = y[:, neighbour, 0] = -1j * omega * c_mutual
    zero = np.zeros_like(z)
    exponent = -np.block([[zero, z], [y, zero]]) * length_mm
    eigenvalues, vectors = np.linalg.eig(exponent)
    chain = vectors @ (np.exp(eigenvalues)[..., None] * np.linalg.inv(vectors))
    a, b = chain[:, :count, :count], chain[:, :count, count:]
    c, d = chain[:, count:, :count], chain[:, count:, count:]
    unit = np.broadcast_to(np.eye(count), z.shape)
    r = REFERENCE_OHM
    incident = np.block([[unit, r * unit], [a - r * c, b - r * d]])
    reflected = np.block([[unit, -r * unit], [a + r * c, b + r * d]])
    return reflected @ np.linalg.inv(incident)


def network(freq=FIT_FREQ, length_mm=LENGTH_MM):
    """The four ports as a scikit-rf network of the distributed model."""
    index = [0, 1, 3, 4]
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    result = skrf.Network(frequency=frequency, s=sparameters(freq, length_mm)[:, index][:, :, index],
                          z0=REFERENCE_OHM)
    result.name = "channel"
    result.port_names = list(PORTS)
    return result


class Fit:
    """Common poles and per-entry residues of the delay-free S-matrix."""

    def __init__(self, poles, residues, constant, rms_error, length_mm=LENGTH_MM):
        complex_poles = poles[poles.imag > 0]
        real_poles = poles[poles.imag == 0].real
        count = len(PORTS)
        residues = residues.reshape(count, count, -1)
        real_index = np.flatnonzero(poles.imag == 0)
        complex_index = np.flatnonzero(poles.imag > 0)
        # conjugate pairs written out, so every sum below runs over all poles
        self.poles = np.concatenate([real_poles.astype(complex), complex_poles, complex_poles.conj()])
        self.residues = np.concatenate(
            [residues[:, :, real_index], residues[:, :, complex_index], residues[:, :, complex_index].conj()],
            axis=2)
        self.constant = constant.reshape(count, count)
        self.rms_error = rms_error
        self.length_mm = length_mm
        self.delay = line_delay(length_mm)

    def s(self, freq):
        """S-matrix of the fitted model with the delay put back, shape (f, 4, 4)."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        terms = self.residues[None] / (s[:, None, None, None] - self.poles[None, None, None, :])
        return (self.constant[None] + terms.sum(axis=-1)) * crossing(freq, self.length_mm)

    def y(self, freq):
        s = self.s(freq)
        unit = np.eye(len(PORTS))[None]
        return np.linalg.solve((unit + s).transpose(0, 2, 1), (unit - s).transpose(0, 2, 1)).transpose(0, 2, 1) \
            / REFERENCE_OHM

    def ramp(self, times, out, into):
        """Response of entry (out, into) to a unit ramp of incident wave starting at time 0."""
        t = np.asarray(times, dtype=float)
        if FAR_END[out] != FAR_END[into]:
            t = t - self.delay
        later = np.clip(t, 0, None)
        poles = self.poles[None, :]
        x = later[:, None] * poles
        # expm1 keeps the slow poles exact for small x
        shape = later[:, None] * (np.expm1(x) / np.where(x == 0, 1, x) - 1)
        shape = np.where(x == 0, 0, shape)
        value = self.constant[out, into] * later + (self.residues[out, into][None, :] / poles * shape).sum(axis=1)
        return value.real

    def pulse(self, times, out, into, width, edge):
        """Response to a trapezoid of incident wave, rising from time 0 over edge, width at half height."""
        return (self.ramp(times, out, into) - self.ramp(np.asarray(times) - edge, out, into)
                - self.ramp(np.asarray(times) - width, out, into)
                + self.ramp(np.asarray(times) - width - edge, out, into)) / edge


def fit(length_mm=LENGTH_MM):
    """Vector fit of the four-port channel, fixed pole counts so that it repeats exactly."""
    if not np.isfinite(length_mm) or length_mm <= 0:
        raise ValueError(f"line length {length_mm} mm is not positive")
    return _fit(float(length_mm))


@functools.cache
def _fit(length_mm):
    source = network(length_mm=length_mm)
    flat = source.copy()
    flat.s = source.s / crossing(source.f, length_mm)
    fitter = skrf.vectorFitting.VectorFitting(flat)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        # a longer line ripples faster in frequency, mostly in its NEXT, so it gets more poles
        complex_poles = int(round(COMPLEX_POLES * max(1.0, length_mm / LENGTH_MM)))
        fitter.vector_fit(n_poles_real=REAL_POLES, n_poles_cmplx=complex_poles, init_pole_spacing="log")
    return Fit(fitter.poles, fitter.residues, fitter.constant_coeff, float(fitter.get_rms_error()), length_mm)


def termination(freq, resistance, capacitance):
    return 1 / resistance + 2j * np.pi * np.asarray(freq, dtype=float) * capacitance


def impedances(freq, pad_admittance, length_mm=LENGTH_MM):
    """Node impedance matrix of the four ports with the lane's loads; the slice's pad is given.

    Entry (m, n) is the voltage at port m per ampere injected at port n.
    """
    freq = np.asarray(freq, dtype=float)
    loads = np.zeros((freq.size, len(PORTS), len(PORTS)), dtype=complex)
    loads[:, 0, 0] = pad_admittance
    loads[:, 1, 1] = termination(freq, NEIGHBOUR_OHM, NEIGHBOUR_FARAD)
    loads[:, 2, 2] = termination(freq, FAR_OHM, FAR_FARAD)
    loads[:, 3, 3] = termination(freq, NEIGHBOUR_OHM, NEIGHBOUR_FARAD)
    return np.linalg.inv(fit(length_mm).y(freq) + loads)

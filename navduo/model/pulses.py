"""Pulse responses of the link from the block parameters and the fitted channel.

Every path is a product of transfers on one frequency grid, turned into a waveform by one
inverse FFT. The grid holds 2**17 points of 0.5 ps, so waveforms are periodic in 65.5 ns
and time zero sits at index 0. Transfers roll off from 30 GHz and are zero above the
40 GHz of the sweeps.
"""

import numpy as np

from navduo import neighbours
from navduo.model import channel

STEP = 0.5e-12
POINTS = 2 ** 17
BAND = 40e9
TAPER_START = 30e9
UI = 62.5e-12
BACK_UI = 8 * UI
SEGMENTS = 16

# far end and neighbours, as in the lane
BACK_CURRENT = 1e-3
BACK_EDGE = 60e-12
NEIGHBOUR_CURRENT = 4e-3
NEIGHBOUR_EDGE = 15e-12
NEIGHBOUR_LAUNCH = 0.3 * UI
# the forwarded clock's output cell carries half the main tail, eight segments
CLOCK_SEGMENTS = 8
CLOCK_PERIOD_UI = 4
SUPPLY_SOURCES = ["dq", "ck", "nb1", "nb2", "supply1", "supply2"]


class ParameterError(Exception):
    pass


def frequencies():
    return np.fft.rfftfreq(POINTS, STEP)


def times():
    """Sample times of a waveform, with the second half read as negative times."""
    index = np.arange(POINTS)
    return np.where(index < POINTS // 2, index, index - POINTS) * STEP


def waveform(spectrum):
    return np.fft.irfft(spectrum, n=POINTS) / STEP


def sampled_spectrum(values, step, start):
    """Spectrum of samples taken every step from time start, linear in between."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ParameterError("a sampled waveform is empty or not finite")
    span = np.arange(0, (values.size - 1) * step + STEP / 2, STEP)
    fine = np.interp(span, np.arange(values.size) * step, values)
    first = int(round(start / STEP))
    samples = np.zeros(POINTS)
    samples[(first + np.arange(fine.size)) % POINTS] = fine
    return np.fft.rfft(samples) * STEP


def trapezoid(freq, amplitude, width, edge):
    """Spectrum of a trapezoid that starts rising at time 0, width measured at half height."""
    freq = np.asarray(freq, dtype=float)
    return amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(
        -2j * np.pi * freq * (edge + width) / 2)


def delay(freq, seconds):
    return np.exp(-2j * np.pi * np.asarray(freq, dtype=float) * seconds)


def _values(params, name):
    try:
        return np.asarray(params[name], dtype=float)
    except KeyError as error:
        raise ParameterError(f"parameter {name} is missing") from error
    except (TypeError, ValueError) as error:
        raise ParameterError(f"parameter {name} is not numeric") from error


def measured(params, name, freq, axis="network_freq_hz"):
    """A complex transfer from its _re and _im lists, interpolated in magnitude and phase.

    Below the lowest swept frequency it is held; above the highest it is zero.
    """
    points = _values(params, axis)
    real, imag = _values(params, name + "_re"), _values(params, name + "_im")
    if not points.shape == real.shape == imag.shape or points.size < 4 or np.any(np.diff(points) <= 0):
        raise ParameterError(f"parameter {name} does not match {axis}")
    value = real + 1j * imag
    if not np.all(np.isfinite(value)) or np.any(value == 0):
        raise ParameterError(f"parameter {name} holds zero or non-finite values")
    freq = np.asarray(freq, dtype=float)
    magnitude = np.exp(np.interp(freq, points, np.log(abs(value))))
    phase = np.interp(freq, points, np.unwrap(np.angle(value)))
    return np.where(freq <= points[-1], magnitude * np.exp(1j * phase), 0)


def linear(params, name, freq, axis):
    """A complex transfer from its _re and _im lists, interpolated in real and imaginary parts.

    Used where the transfer passes near zero, which a magnitude interpolation cannot follow.
    Below the lowest swept frequency it is held; above the highest it is zero.
    """
    points = _values(params, axis)
    real, imag = _values(params, name + "_re"), _values(params, name + "_im")
    if not points.shape == real.shape == imag.shape or points.size < 4 or np.any(np.diff(points) <= 0):
        raise ParameterError(f"parameter {name} does not match {axis}")
    if not np.all(np.isfinite(real)) or not np.all(np.isfinite(imag)):
        raise ParameterError(f"parameter {name} holds non-finite values")
    freq = np.asarray(freq, dtype=float)
    value = np.interp(freq, points, real) + 1j * np.interp(freq, points, imag)
    return np.where(freq <= points[-1], value, 0)


def spectrum_at(values, step, start, freq):
    """Spectrum of samples taken every step from time start, linear in between, at any frequencies."""
    values = np.asarray(values, dtype=float)
    freq = np.asarray(freq, dtype=float)
    times = start + np.arange(values.size) * step
    terms = np.exp(-2j * np.pi * np.outer(freq, times)) @ values
    return terms * step * np.sinc(freq * step) ** 2


class Link:
    """The link's transfers at one corner on the band-limited grid."""

    def __init__(self, params, length_mm=channel.LENGTH_MM):
        self.params = params
        self.length_mm = float(length_mm)
        freq = frequencies()
        self.band = freq <= BAND
        self.freq = freq[self.band]
        self.fit = channel.fit(self.length_mm)

        step = _values(params, "pulse_step_ps")[()] * 1e-12
        lead = _values(params, "pulse_lead_ps")[()] * 1e-12
        # ckbuf4g's phi0 after the neighbours' clock origin, from the corner's own bench
        phi_delay = _values(params, "phi_delay_ps")
        if phi_delay.shape != () or not 0 < phi_delay * 1e-12 < UI:
            raise ParameterError(f"phi_delay_ps {phi_delay} is not one delay inside one UI")
        self.phi_delay = float(phi_delay) * 1e-12

        def current(name):
            return sampled_spectrum(_values(params, name), step, -lead)[self.band]

        self.driver_main = current("driver_main_pulse_ma") * 1e-3
        self.driver_post = current("driver_post_pulse_ma") * 1e-3
        self.replica_main = current("replica_main_pulse_ma") * 1e-3
        self.replica_post = current("replica_post_pulse_ma") * 1e-3

        pad_network = measured(params, "pad_network_ohm", self.freq)
        pad_impedance = measured(params, "pad_impedance_ohm", self.freq)
        # the driver's own output is inside its measured current, so its pad sees the pad network alone
        self.outgoing = channel.impedances(self.freq, 1 / pad_network, self.length_mm)
        self.incoming = channel.impedances(self.freq, 1 / pad_impedance, self.length_mm)

        self.echo_pad = measured(params, "echo_pad_ohm", self.freq)
        self.pad_gain = measured(params, "hybrid_pad_gain", self.freq)
        self.codes = [int(code) for code in params.get("echo_codes", [])]
        if len(self.codes) < 3 or sorted(self.codes) != self.codes:
            raise ParameterError("the echo needs three or more hybrid codes in ascending order")
        self.echo_replica = {code: measured(params, f"echo_replica_ohm_code{code}", self.freq)
                             for code in self.codes}
        self.filter = measured(params, "filter_gain", self.freq, axis="filter_freq_hz")
        self.segment_samples = (_values(params, "driver_main_pulse_ma") * 1e-3, step, -lead)

        # far-end share of the rail bounce; only the forward eye needs it
        self.bounce = {}
        if "supply_freq_hz" in params:
            ratio = self.line_ratio(self.freq)
            self.bounce = {name: linear(params, f"bounce_{name}_ohm", self.freq, "supply_freq_hz") * ratio
                           for name in SUPPLY_SOURCES}

    def line_ratio(self, freq):
        """Far-end transfer from pad_dq at this length over that of the measured 12 mm line.

        The supply network was measured with the committed ladder, and the bounce reaches the
        far end through the pad's back termination and the data line, so at another length it
        is scaled by the line's own change. At 12 mm it is exactly one.
        """
        freq = np.asarray(freq, dtype=float)
        if self.length_mm == channel.LENGTH_MM:
            return np.ones(freq.shape)
        ratio = np.ones(freq.shape, dtype=complex)
        network = measured(self.params, "pad_network_ohm", freq)
        # above the pad's sweep the bounce itself is zero
        swept = network != 0
        pad = 1 / network[swept]
        here = channel.impedances(freq[swept], pad, self.length_mm)[:, 2, 0]
        ratio[swept] = here / channel.impedances(freq[swept], pad)[:, 2, 0]
        return ratio

    def bounce_transfer(self, name, freq=None):
        """Far-end hybrid output per ampere of one lane current, through the rails alone."""
        if name not in SUPPLY_SOURCES:
            raise ParameterError(f"no supply source {name}")
        if name not in self.bounce:
            raise ParameterError("the supply network parameters are missing")
        if freq is None:
            return self.bounce[name]
        return linear(self.params, f"bounce_{name}_ohm", freq, "supply_freq_hz") * self.line_ratio(freq)

    def full(self, band_values):
        # a raised-cosine roll-off below the 40 GHz edge keeps the cut from ringing on fast edges
        taper = np.clip((BAND - self.freq) / (BAND - TAPER_START), 0, 1)
        spectrum = np.zeros(POINTS // 2 + 1, dtype=complex)
        spectrum[self.band] = band_values * (0.5 - 0.5 * np.cos(np.pi * taper))
        return spectrum

    def driver_current(self, post_taps, replica=False):
        """Current into the pad (or the replica node) for one forward bit of one against zeros."""
        if not 0 <= post_taps <= 6:
            raise ParameterError(f"post_taps {post_taps} outside 0 to 6")
        main, post = (self.replica_main, self.replica_post) if replica else (self.driver_main, self.driver_post)
        return (SEGMENTS - post_taps) * main + post_taps * post * delay(self.freq, UI)

    def forward(self, post_taps):
        """Far-end hybrid output for one forward bit, time zero at its multiplexer window.

        The driver's current into its pad also flows back through the package, so the rails
        move with it and add their share through the back termination.
        """
        return waveform(self.full(self.driver_current(post_taps)
                                  * (self.outgoing[:, 2, 0] + self.bounce_transfer("dq"))))

    def replica_transfer(self, code):
        """Hybrid output per ampere into the replica node; its inverse is linear in the code's conductance."""
        if not 0 <= code <= 31:
            raise ParameterError(f"hyb_code {code} outside 0 to 31")
        if code in self.echo_replica:
            return self.echo_replica[code]
        upper = next(index for index, known in enumerate(self.codes) if known > code) \
            if code < self.codes[-1] else len(self.codes) - 1
        lower = upper - 1
        low, high = self.codes[lower], self.codes[upper]
        share = (code - low) / (high - low)
        inverse = (1 - share) / self.echo_replica[low] + share / self.echo_replica[high]
        return 1 / inverse

    def echo(self, code, post_taps):
        """Slicer input for one forward bit of one against zeros, at a hybrid code."""
        residual = (self.echo_pad * self.driver_current(post_taps)
                    + self.replica_transfer(code) * self.driver_current(post_taps, replica=True))
        return waveform(self.full(residual * self.filter))

    def echo_pad_path(self, post_taps):
        """The forward signal through the hybrid's pad path alone, at the slicer input."""
        return waveform(self.full(self.echo_pad * self.driver_current(post_taps) * self.filter))

    def back(self):
        """Slicer input for one far-end bit of +1 mA, time zero where its edge starts."""
        source = trapezoid(self.freq, BACK_CURRENT, BACK_UI, BACK_EDGE)
        return waveform(self.full(source * self.incoming[:, 0, 2] * self.pad_gain * self.filter))

    def next(self):
        """Slicer input for one neighbour bit of +4 mA at its near end."""
        source = trapezoid(self.freq, NEIGHBOUR_CURRENT, UI, NEIGHBOUR_EDGE)
        return waveform(self.full(source * self.incoming[:, 0, 1] * self.pad_gain * self.filter))

    def fext(self, neighbour=1):
        """Far-end hybrid output for one neighbour bit of +4 mA at its near end.

        The neighbour's line current returns through the package, so its bounce is added.
        """
        source = trapezoid(self.freq, NEIGHBOUR_CURRENT, UI, NEIGHBOUR_EDGE)
        return waveform(self.full(source * (self.incoming[:, 2, 1] + self.bounce_transfer(f"nb{neighbour}"))))

    def neighbour_supply(self, neighbour):
        """Far-end hybrid output for one bit of +2 mA in a neighbour's 2 Gb/s supply current."""
        source = trapezoid(self.freq, neighbours.DATA_SWING / 2, 1 / neighbours.DATA_RATE, neighbours.DATA_EDGE)
        return waveform(self.full(source * self.bounce_transfer(f"supply{neighbour}")))

    def periodic(self, times, phi_delay):
        """Far-end hybrid output of the currents that repeat every 4 UI, at the given times.

        Time zero is the start of a phi0 window. The forwarded clock's cell sends a one in the
        windows of phi0 and phi1 and is taken as eight segments of the driver's own pulse. The
        neighbours' current spikes start at every 4 GHz clock edge, phi_delay before the windows.
        """
        period = CLOCK_PERIOD_UI * UI
        harmonics = np.arange(1, int(round(BAND * period))) / period
        taper = np.clip((BAND - harmonics) / (BAND - TAPER_START), 0, 1)
        segment = spectrum_at(*self.segment_samples, harmonics)
        clock = CLOCK_SEGMENTS * segment * (1 + np.exp(-2j * np.pi * harmonics * UI))
        spike = trapezoid(harmonics, neighbours.SPIKE_PEAK, neighbours.SPIKE_WIDTH / 2, neighbours.SPIKE_WIDTH / 2)
        spikes = spike * (1 + np.exp(-2j * np.pi * harmonics * 2 * UI)) * np.exp(2j * np.pi * harmonics * phi_delay)
        coefficient = (clock * self.bounce_transfer("ck", harmonics)
                       + spikes * (self.bounce_transfer("supply1", harmonics)
                                   + self.bounce_transfer("supply2", harmonics))) / period
        coefficient *= 0.5 - 0.5 * np.cos(np.pi * taper)
        times = np.asarray(times, dtype=float)
        return 2 * np.real(np.exp(2j * np.pi * np.outer(times, harmonics)) @ coefficient)

    def back_leak(self):
        """Far-end hybrid output for one far-end bit of +1 mA, which its hybrid takes as 25 ohm."""
        source = trapezoid(self.freq, BACK_CURRENT, BACK_UI, BACK_EDGE)
        return waveform(self.full(source * (self.incoming[:, 2, 2] - channel.FAR_OHM / 2)))

import numpy as np
import pytest

from navduo import spicerun
from navduo.model import channel, pulses

LADDER = spicerun.ROOT / "bench" / "channel.sp"
THRU = (channel.PORTS.index("f_dq"), channel.PORTS.index("n_dq"))
NEXT = (channel.PORTS.index("n_dq"), channel.PORTS.index("n_nb1"))

PULSE_WIDTH = 62.5e-12
PULSE_EDGE = 15e-12


def db(value):
    return 20 * np.log10(abs(value))


@pytest.fixture
def spice_dir(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return tmp_path


def test_batched_solution_equals_the_generator():
    freq = np.array([20e6, 1e9, 8e9, 33e9])
    ports = ["n_dq", "n_nb1", "n_nb2", "f_dq", "f_nb1", "f_nb2"]
    index = [channel.generator.PORTS.index(port) for port in ports]
    reference = channel.generator.sparameter_matrix(freq)[:, index][:, :, index]
    assert np.max(abs(channel.sparameters(freq) - reference)) < 1e-12


def test_fit_meets_loss_and_next_at_8ghz():
    s = channel.fit().s(np.array([8e9]))[0]
    assert db(s[THRU]) == pytest.approx(-5.0, abs=0.1)
    assert db(s[NEXT]) == pytest.approx(-30.0, abs=0.3)
    assert channel.fit().rms_error < 0.005


def test_fitted_pulse_matches_an_fft_of_s21():
    # the reference runs to 100 GHz, the fit stops at its 40 GHz band
    step = 100e6
    freq = np.arange(0, 100e9 + step / 2, step)
    s21 = channel.generator.sparameter_matrix(freq)[:, channel.generator.PORTS.index("f_dq"),
                                                    channel.generator.PORTS.index("n_dq")]
    count = int(round(1 / step / pulses.STEP))
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:freq.size] = s21 * pulses.trapezoid(freq, 0.5, PULSE_WIDTH, PULSE_EDGE)
    reference = np.fft.irfft(spectrum, n=count)[:4000] / pulses.STEP

    grid = pulses.frequencies()
    band = grid <= pulses.BAND
    fitted = np.zeros(grid.size, dtype=complex)
    fitted[band] = channel.fit().s(grid[band])[:, THRU[0], THRU[1]] * pulses.trapezoid(
        grid[band], 0.5, PULSE_WIDTH, PULSE_EDGE)
    model = pulses.waveform(fitted)[:4000]

    peak = reference.max()
    assert model.max() == pytest.approx(peak, rel=0.03)
    assert np.max(abs(model - reference)) < 0.03 * peak
    # the pulse arrives after the line's 76 ps, not before
    assert np.argmax(model) * pulses.STEP == pytest.approx(channel.DELAY + 40e-12, abs=20e-12)


def test_fit_agrees_with_the_committed_ladder(spice_dir):
    nodes = ["n_dq", "n_nb1", "n_nb2", "n_ck", "f_dq", "f_nb1", "f_nb2", "f_ck"]
    deck = ["channel against the fit", f".include {LADDER}", "vs src 0 dc 0 ac 1"]
    for label, driven in (("thru", "n_dq"), ("next", "n_nb1")):
        deck.append(f"x{label} " + " ".join(f"{label}_{node}" for node in nodes) + " 0 channel")
        for node in nodes:
            if node == driven:
                deck.append(f"rs_{label} src {label}_{node} 50")
            else:
                deck.append(f"rt_{label}_{node} {label}_{node} 0 50")
    deck += [".ac lin 2 1g 8g", ".end"]
    plot = spicerun.run("\n".join(deck) + "\n", "ladder_ac", spice_dir,
                        required=["v(thru_f_dq)", "v(next_n_dq)"])[-1]
    freq = plot["frequency"].real
    fitted = channel.fit().s(freq)
    # a 1 V source behind 50 ohm launches 0.5 V
    assert db(2 * plot["v(thru_f_dq)"]) == pytest.approx(db(fitted[:, THRU[0], THRU[1]]), abs=0.15)
    assert db(2 * plot["v(next_n_dq)"]) == pytest.approx(db(fitted[:, NEXT[0], NEXT[1]]), abs=0.5)


def test_terminated_line_at_low_frequency():
    # pad of 50 ohm, line of 6 ohm into the far end's 50 ohm: 26.4 ohm at the pad
    freq = np.array([10e6])
    z = channel.impedances(freq, np.array([1 / 50.0]))[0]
    assert z[0, 0].real == pytest.approx(50 * 56 / 106, rel=0.01)
    assert z[2, 0].real == pytest.approx(z[0, 0].real * 50 / 56, rel=0.01)
    assert z[2, 0] == pytest.approx(z[0, 2], rel=1e-6)

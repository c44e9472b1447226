import importlib.util
import pathlib

import numpy as np
import pytest

from navduo import spicerun

ROOT = pathlib.Path(__file__).resolve().parent.parent
LADDER = ROOT / "bench" / "channel.sp"

LOSS_8G_DB = 5.0
LOSS_TOLERANCE_DB = 0.3
NEXT_TOLERANCE_DB = 1.0
PULSE_TOLERANCE = 0.03

PULSE_START = 20e-12
PULSE_EDGE = 15e-12
PULSE_WIDTH = 62.5e-12
TRAN_STEP = 0.25e-12
TRAN_STOP = 2e-9

TERMINATED = ["n_dq", "n_nb1", "n_nb2", "n_ck", "f_dq", "f_nb1", "f_nb2", "f_ck"]


def load_generator():
    spec = importlib.util.spec_from_file_location("channel", ROOT / "bench" / "channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


channel = load_generator()


@pytest.fixture
def spice_dir(tmp_path, monkeypatch):
    # the channel needs no kit, so ngspice gets a bare .spiceinit
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return tmp_path


def instance(label, driven, source):
    """A channel with its port `driven` fed from `source` through 50 ohm and the rest terminated."""
    nodes = {port: f"{label}_{port}" for port in TERMINATED}
    lines = [f"x{label} " + " ".join(nodes[port] for port in channel.PORTS) + " 0 channel"]
    for port in TERMINATED:
        if port == driven:
            lines.append(f"rs_{label} {source} {nodes[port]} 50")
        else:
            lines.append(f"rt_{label}_{port} {nodes[port]} 0 50")
    return lines


def ac_sweep(directory):
    deck = [
        "channel ac",
        f".include {LADDER}",
        "vs src 0 dc 0 ac 1",
        *instance("thru", "n_dq", "src"),
        *instance("next", "n_nb1", "src"),
        ".save v(thru_f_dq) v(next_n_dq)",
        ".ac lin 800 50meg 40g",
        ".end",
    ]
    plots = spicerun.run("\n".join(deck) + "\n", "channel_ac", directory,
                         required=["v(thru_f_dq)", "v(next_n_dq)"])
    plot = plots[-1]
    freq = plot["frequency"].real
    # a 1 V source behind 50 ohm launches 0.5 V, so S = 2 V
    return freq, 2 * plot["v(thru_f_dq)"], 2 * plot["v(next_n_dq)"]


def at(freq, values, target):
    index = int(np.argmin(abs(freq - target)))
    assert abs(freq[index] - target) < 1e6
    return values[index]


def db(value):
    return 20 * np.log10(abs(value))


def test_committed_ladder_is_current():
    assert LADDER.read_text() == channel.ladder_text()


def test_per_unit_length_values_at_8ghz():
    values = channel.branch_values()
    freq = channel.F_REF
    z = channel.series_impedance(values, freq)
    y = channel.shunt_admittance(values, freq)
    assert z.real == pytest.approx(channel.R_SKIN_8G, rel=0.02)
    assert y.real / y.imag == pytest.approx(channel.LOSS_TANGENT, rel=0.1)
    assert abs(np.sqrt(z / y)) == pytest.approx(channel.Z0, rel=0.03)
    delay = np.sqrt(z * y).imag / (2 * np.pi * freq)
    assert delay == pytest.approx(channel.delay_per_mm(), rel=0.02)


def test_insertion_loss_and_next(spice_dir):
    freq, thru, next_ = ac_sweep(spice_dir)
    assert db(at(freq, thru, 8e9)) == pytest.approx(-LOSS_8G_DB, abs=LOSS_TOLERANCE_DB)
    assert db(at(freq, next_, 8e9)) == pytest.approx(channel.NEXT_8G_DB, abs=NEXT_TOLERANCE_DB)

    reference = channel.sparameter_matrix([1e9, 8e9])
    ports = channel.PORTS
    for target, model in zip([1e9, 8e9], reference):
        assert db(at(freq, thru, target)) == pytest.approx(
            db(model[ports.index("f_dq"), ports.index("n_dq")]), abs=0.1)
        assert db(at(freq, next_, target)) == pytest.approx(
            db(model[ports.index("n_dq"), ports.index("n_nb1")]), abs=0.5)


def reference_pulse(times):
    """Far-end voltage from an FFT of the distributed model's S21 and the trapezoid's spectrum."""
    window = 20e-9
    step = 50e6
    freq = np.arange(0, 100e9 + step / 2, step)
    s21 = channel.sparameter_matrix(freq)[:, channel.PORTS.index("f_dq"), channel.PORTS.index("n_dq")]
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    spectrum = PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE)
    spectrum = spectrum * np.exp(-2j * np.pi * freq * centre)
    count = int(round(window / TRAN_STEP))
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[: len(freq)] = s21 * spectrum / 2
    wave = np.fft.irfft(padded, n=count) / TRAN_STEP
    return np.interp(times, np.arange(count) * TRAN_STEP, wave)


def test_pulse_matches_fft_of_s21(spice_dir):
    deck = [
        "channel pulse",
        f".include {LADDER}",
        f"vs src 0 pulse(0 1 {PULSE_START} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH - PULSE_EDGE} 1)",
        *instance("thru", "n_dq", "src"),
        ".save v(thru_f_dq)",
        f".tran {TRAN_STEP} {TRAN_STOP} 0 {TRAN_STEP}",
        ".end",
    ]
    plots = spicerun.run("\n".join(deck) + "\n", "channel_pulse", spice_dir, required=["v(thru_f_dq)"])
    plot = plots[-1]
    times = plot["time"].real
    ladder = plot["v(thru_f_dq)"].real
    assert times[-1] >= TRAN_STOP * 0.999

    model = reference_pulse(times)
    peak = model.max()
    assert ladder.max() == pytest.approx(peak, rel=PULSE_TOLERANCE)
    assert np.max(abs(ladder - model)) < PULSE_TOLERANCE * peak

import pathlib

import numpy as np
import pytest

from navduo import rawfile

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# rc_binary and rc_ascii were written by ngspice 45 (`ngspice -b -r`) from this deck,
# binary by default and ASCII with `set filetype=ascii` in .spiceinit:
#   vin in 0 pulse(0 1 50p 10p 10p 1n 2n) ac 1
#   r1 in out 1k
#   c1 out 0 100f
#   .tran 20p 400p
#   .ac dec 4 1e8 1e10
TAU = 1e3 * 100e-15


@pytest.mark.parametrize("name", ["rc_binary.rawfile", "rc_ascii.rawfile"])
def test_whole_file(name):
    ac, tran = rawfile.read(CASES / name)
    assert ac.name == "AC Analysis" and tran.name == "Transient Analysis"
    assert ac.names == ["frequency", "v(in)", "v(out)", "i(vin)"]
    assert ac.data.shape == (9, 4) and tran.data.shape == (65, 4)

    frequency = ac["frequency"].real
    assert frequency[0] == pytest.approx(1e8) and frequency[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    assert np.allclose(ac["V(OUT)"], expected, rtol=1e-6)

    t = tran["time"]
    assert t[-1] == pytest.approx(400e-12)
    # the step's midpoint at 55 ps, then one time constant of 100 ps
    assert tran["v(out)"][-1] == pytest.approx(1 - np.exp(-(400e-12 - 55e-12) / TAU), abs=1e-3)
    assert tran["i(vin)"][-1] == pytest.approx(-(1 - tran["v(out)"][-1]) / 1e3, rel=1e-6)


def test_binary_and_ascii_agree():
    binary = rawfile.read(CASES / "rc_binary.rawfile")
    text = rawfile.read(CASES / "rc_ascii.rawfile")
    for left, right in zip(binary, text):
        assert left.names == right.names
        assert np.allclose(left.data, right.data, rtol=1e-12, atol=0)


def test_missing_vector_fails():
    _, tran = rawfile.read(CASES / "rc_binary.rawfile")
    with pytest.raises(rawfile.RawError):
        tran["v(mid)"]


# each damaged case is a copy of a whole file, changed as its comment says
@pytest.mark.parametrize("name", [
    # binary, the last 200 bytes removed (inside the transient's data)
    "rc_binary_cut.rawfile",
    # binary, ended after the transient's 'No. Variables' line
    "rc_binary_cut_header.rawfile",
    # ASCII, the first three quarters of its lines kept
    "rc_ascii_cut.rawfile",
    # ASCII, the colon taken out of the transient's Plotname line
    "rc_ascii_garbled_header.rawfile",
    # binary, the first 'No. Variables: 4' made '4O'
    "rc_binary_garbled_count.rawfile",
    # binary, the line of variable 2 in the first list removed
    "rc_binary_garbled_variables.rawfile",
    # ASCII, one transient value's exponent 'e-01' made 'e-0l'
    "rc_ascii_garbled_value.rawfile",
    # binary, the transient's 'No. Points: 65' made 0 as an aborted run leaves it, the data kept
    "rc_binary_unfinished.rawfile",
])
def test_damaged_file_fails(name):
    with pytest.raises(rawfile.RawError):
        rawfile.read(CASES / name)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(empty)

import numpy as np
import pytest

import tian

FREQUENCY = np.logspace(1, 8, 561)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_two_pole_known_answer():
    dc_gain, crossing, margin = tian.phase_margin(FREQUENCY, two_pole(100, 1e3, 1e5))
    assert dc_gain == pytest.approx(100, rel=1e-3)
    # exact crossing of 100 / ((1 + j f/1e3)(1 + j f/1e5)) is 78.61 kHz, margin 52.56 degrees
    assert crossing == pytest.approx(78.61e3, rel=0.01)
    assert margin == pytest.approx(52.56, abs=0.3)


def test_three_poles_give_negative_margin():
    loop = two_pole(1000, 1e3, 1e4) / (1 + 1j * FREQUENCY / 2e4)
    assert tian.phase_margin(FREQUENCY, loop)[2] < 0


def test_inverted_loop_is_refused():
    with pytest.raises(ValueError):
        tian.phase_margin(FREQUENCY, -two_pole(100, 1e3, 1e5))


def test_no_crossing_is_refused():
    with pytest.raises(ValueError):
        tian.phase_margin(FREQUENCY, two_pole(1e9, 1e8, 1e9))


def test_reads_wrdata_columns(tmp_path):
    loop = two_pole(100, 1e3, 1e5)
    np.savetxt(tmp_path / "loop.txt", np.column_stack([FREQUENCY, loop.real, FREQUENCY, loop.imag]))
    frequency, read = tian.read_loop(tmp_path / "loop.txt")
    assert np.allclose(read, loop)


def test_garbled_file_is_refused(tmp_path):
    (tmp_path / "loop.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(ValueError):
        tian.read_loop(tmp_path / "loop.txt")
    with pytest.raises(ValueError):
        tian.read_loop(tmp_path / "missing.txt")

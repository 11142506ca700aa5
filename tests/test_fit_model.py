import math

import numpy as np
import pytest

import fit_model
from model import legexpo


# SQUARER FITS
def test_range_fit_finds_the_edge_and_the_curvature_beyond():
    squarer = legexpo.Squarer(1.7e-6, 11.6e-6, 0.36, 0.6)
    vin = np.arange(-0.6, 0.6001, 0.005)
    found = fit_model.fit_range(vin, squarer.current(vin))
    assert found["ib"] == pytest.approx(1.7e-6, rel=1e-3)
    assert found["c"] == pytest.approx(11.6e-6, rel=1e-3)
    assert found["edge"] == pytest.approx(0.36, abs=0.003)
    assert found["beyond"] == pytest.approx(0.6, abs=0.02)


def test_range_fit_of_a_falling_curve_fails():
    vin = np.arange(-0.6, 0.6001, 0.005)
    with pytest.raises(ValueError, match="not positive"):
        fit_model.fit_range(vin, 3e-6 - 5e-6 * vin**2)


def test_path_fit_recovers_ib_and_c():
    squarer = legexpo.Squarer(1.75e-6, 11.5e-6, 0.36, 0.6)
    vin = np.linspace(-0.4, 0.2, 61)
    found = fit_model.fit_path(vin, squarer.current(vin), 0.36, 0.6, np.linspace(1, 5, 61))
    assert (found["ib"], found["c"]) == pytest.approx((1.75e-6, 11.5e-6), rel=1e-9)


# COMBINER FIT
def test_combiner_fit_keeps_the_sign_of_the_subtracted_copy():
    io1 = np.concatenate([np.linspace(1.7e-6, 4.5e-6, 20), np.full(20, 2.0e-6)])
    io2 = np.concatenate([np.full(20, 2.1e-6), np.linspace(1.7e-6, 3.5e-6, 20)])
    found = fit_model.fit_combiner(io1, io2, 1.98 * io1 - 1.01 * io2 + 3e-9)
    assert (found["copy1"], found["copy2"]) == pytest.approx((1.98, 1.01), rel=1e-9)
    assert found["offset"] == pytest.approx(3e-9, rel=1e-6)


# MODEL AGAINST TRANSISTORS
def curve_with_errors(low_db, high_db):
    vctrl = np.round(np.arange(0.0, 1.0001, 0.01), 6)
    transistors = 1e-6 * 10 ** (vctrl * 1.6)
    model = transistors.copy()
    model[30] *= 10 ** (low_db / 20)
    model[90] *= 10 ** (high_db / 20)
    model[95] *= 10 ** (3.0 / 20)  # outside the range, ignored
    return vctrl, transistors, model


@pytest.mark.parametrize("low, high, largest", [(0.5, -0.2, 0.5), (-0.2, 0.5, 0.5), (0.1, -0.35, 0.35)])
def test_largest_error_in_db(low, high, largest):
    assert fit_model.largest_error_db(*curve_with_errors(low, high)) == pytest.approx(largest, abs=1e-9)


def test_error_of_a_non_positive_output_fails():
    vctrl, transistors, model = curve_with_errors(0, 0)
    model[50] = 0.0
    with pytest.raises(ValueError, match="not positive"):
        fit_model.largest_error_db(vctrl, transistors, model)


def test_error_outside_the_range_only_fails():
    vctrl = np.linspace(0.0, 0.25, 26)
    with pytest.raises(ValueError, match="fewer than 10"):
        fit_model.largest_error_db(vctrl, np.ones(26), np.ones(26))


# POLY RESISTOR NOISE
def test_resistor_noise_against_4ktr():
    kelvin = 300.15
    density = math.sqrt(4 * fit_model.BOLTZMANN * kelvin * 13e3)
    assert fit_model.resistor_noise_ratio(13e-3, 1e-6, density, kelvin) == pytest.approx(1.0, rel=1e-9)
    assert fit_model.resistor_noise_ratio(13e-3, 1e-6, 2 * density, kelvin) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ValueError, match="not positive"):
        fit_model.resistor_noise_ratio(0.0, 1e-6, density, kelvin)


# NOISE FILES
def test_spectrum_squares_the_density(tmp_path):
    frequency = np.logspace(0, 6, 61)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, np.full(61, 3e-9)]))
    found, power = fit_model.spectrum(tmp_path / "noise.txt")
    assert power == pytest.approx(np.full(61, 9e-18), rel=1e-9)


def test_missing_or_short_spectrum_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        fit_model.spectrum(tmp_path / "noise.txt")
    np.savetxt(tmp_path / "noise.txt", np.column_stack([[1.0, 10.0], [1e-9, 1e-9]]))
    with pytest.raises(ValueError, match="only 2"):
        fit_model.spectrum(tmp_path / "noise.txt")


def test_noise_plots_are_numbered_in_pairs():
    lines = fit_model.noise_lines([("v(a)", "V1", "a.txt"), ("v(b)", "V1", "b.txt")], 3)
    assert [line for line in lines if line.startswith("setplot noise")] == ["setplot noise7", "setplot noise9"]

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import legexpo  # noqa: E402

FREQUENCY = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6]
BAND = 1e5 - 10.0


def parameters():
    flat = [0.0] * len(FREQUENCY)
    noise = {"frequency": FREQUENCY, "squarer1": flat, "squarer2": flat, "combiner": flat,
             "input1": flat, "input2": flat, "taps": flat}
    return {
        "squarer1": {"ib": 1e-6, "c": 10e-6, "edge": 1.0, "beyond": 1.0},
        "squarer2": {"ib": 1e-6, "c": 10e-6, "edge": 1.0, "beyond": 1.0},
        "ladder": {"tap1": 0.45, "tap2": 0.6, "clamp": 0.9, "control": [0.0, 1.0],
                   "shift_control": [0.7, 0.7], "shift_tap1": [0.7, 0.7], "shift_tap2": [0.7, 0.7]},
        "combiner": {"copy1": 2.0, "copy2": 1.0, "offset": 0.0},
        "noise": {"0.3": dict(noise), "0.6": dict(noise), "0.9": dict(noise)},
    }


# SQUARER
def test_square_law_inside_and_beyond_the_edge():
    squarer = legexpo.Squarer(1e-6, 10e-6, 0.4, 0.5)
    assert squarer.current(0.3) == pytest.approx(1.9e-6, rel=1e-12)
    assert squarer.current(-0.3) == pytest.approx(1.9e-6, rel=1e-12)
    assert squarer.current(-0.5) == pytest.approx(1e-6 + 10e-6 * (0.25 - 0.5 * 0.01), rel=1e-12)
    assert squarer.slope(0.5) == pytest.approx(9e-6, rel=1e-12)
    assert squarer.slope(-0.3) == pytest.approx(-6e-6, rel=1e-12)


# LADDER
def test_inputs_follow_the_taps_and_stop_at_the_clamp():
    model = legexpo.Converter.read(parameters())
    vin1, vin2 = model.ladder.inputs(0.6)
    assert (vin1, vin2) == pytest.approx((0.15, 0.0), abs=1e-12)
    vin1, vin2 = model.ladder.inputs(0.1)
    assert (vin1, vin2) == pytest.approx((0.9 - 1.15, 0.9 - 1.3), abs=1e-12)


# CURVE
def test_output_is_twice_io1_less_io2():
    model = legexpo.Converter.read(parameters())
    assert model.iout(0.6) == pytest.approx(2 * (1 + 0.225) * 1e-6 - 1e-6, rel=1e-9)
    assert model.iout(0.3) == pytest.approx(0.55e-6, rel=1e-9)
    assert model.iout(0.9) == pytest.approx(4.15e-6, rel=1e-9)


def test_span_of_the_predicted_curve():
    found = legexpo.Converter.read(parameters()).figures()
    assert found["span_db"] == pytest.approx(20 * math.log10(4.15 / 0.55), abs=1e-6)
    assert found["iout_0p3_ua"] == pytest.approx(0.55, rel=1e-9)


# NOISE
def noisy(**levels):
    table = parameters()
    for key, value in levels.items():
        table["noise"]["0.3"][key] = [value] * len(FREQUENCY)
    return legexpo.Converter.read(table)


def test_squarer_noise_scales_with_the_copy_ratio():
    model = noisy(squarer1=1e-24)
    assert model.noise_rms(0.3) == pytest.approx(2 * math.sqrt(1e-24 * BAND), rel=1e-3)
    model = noisy(squarer2=1e-24)
    assert model.noise_rms(0.3) == pytest.approx(math.sqrt(1e-24 * BAND), rel=1e-3)


def test_common_input_noise_cancels_where_the_slopes_match():
    # at 0.3 V both squarers reach the output with -6 uA/V: Vin1 = -0.15 V at copy 2, Vin2 = -0.3 V
    assert noisy(input1=1e-12, input2=1e-12, taps=0.0).noise_rms(0.3) == pytest.approx(0.0, abs=1e-15)
    opposite = noisy(input1=1e-12, input2=1e-12, taps=4e-12).noise_rms(0.3)
    assert opposite == pytest.approx(2 * 6e-6 * math.sqrt(1e-12 * BAND), rel=1e-3)


def test_jitter_in_db():
    model = noisy(combiner=1e-24)
    assert model.jitter_db(0.3) == pytest.approx(20 / math.log(10) * math.sqrt(1e-24 * BAND) / 0.55e-6, rel=1e-3)


def test_integral_of_a_flicker_density():
    frequency = np.logspace(0, 6, 61)
    assert legexpo.integrate(frequency, 1e-20 / frequency) == pytest.approx(1e-20 * math.log(1e4), rel=1e-3)


def test_band_outside_the_densities_fails():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(ValueError, match="band"):
        legexpo.integrate(frequency, np.ones_like(frequency))


def test_level_without_densities_fails():
    with pytest.raises(ValueError, match="0.45"):
        legexpo.Converter.read(parameters()).noise_rms(0.45)


# BAD PARAMETERS
@pytest.mark.parametrize("block, key, value, message", [
    ("squarer1", "c", None, "c is not a finite number"),
    ("squarer2", "ib", float("nan"), "ib is not a finite number"),
    ("squarer1", "edge", "0.4", "edge is not a finite number"),
    ("squarer1", "beyond", 1.5, "beyond within 0 to 1"),
    ("ladder", "control", [1.0, 0.0], "must rise"),
    ("ladder", "shift_tap1", [0.7], "at least two"),
    ("combiner", "copy2", True, "copy2 is not a finite number"),
])
def test_garbled_parameters_fail(block, key, value, message):
    table = parameters()
    table[block][key] = value
    with pytest.raises(ValueError, match=message):
        legexpo.Converter.read(table)


def test_missing_parameters_fail():
    table = parameters()
    del table["combiner"]["offset"]
    with pytest.raises(ValueError, match="no offset"):
        legexpo.Converter.read(table)
    table = parameters()
    del table["noise"]
    with pytest.raises(ValueError, match="no noise"):
        legexpo.Converter.read(table)


def test_negative_density_fails():
    table = parameters()
    table["noise"]["0.6"]["taps"] = [-1e-12] * len(FREQUENCY)
    with pytest.raises(ValueError, match="negative"):
        legexpo.Converter.read(table)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        legexpo.load(tmp_path / "model.json")
    (tmp_path / "model.json").write_text("{ squarer1")
    with pytest.raises(ValueError, match="unreadable"):
        legexpo.load(tmp_path / "model.json")
    (tmp_path / "model.json").write_text(json.dumps(parameters()))
    assert legexpo.load(tmp_path / "model.json").iout(0.6) == pytest.approx(1.45e-6, rel=1e-9)


# MISMATCH
def mismatch_table():
    return {"sets": [{"group": "a", "sigma_db": [0.3, 0.0, -0.1]},
                     {"group": "b", "sigma_db": [0.4, 0.1, 0.1]},
                     {"group": "a", "sigma_db": [0.0, 0.2, 0.0]}]}


def test_mismatch_sigma_known_answers():
    found = legexpo.Mismatch.read(mismatch_table())
    assert found.sigma_level_db(0.3) == pytest.approx(0.5)
    assert found.sigma_level_db(0.6) == pytest.approx(math.sqrt(0.05))
    # span moves: -0.4 and -0.3 and 0: the signs of a set's two ends count
    assert found.sigma_span_db() == pytest.approx(0.5)


def test_mismatch_shares_largest_first_in_either_order():
    for sets in (mismatch_table()["sets"], list(reversed(mismatch_table()["sets"]))):
        shares = legexpo.Mismatch.read({"sets": sets}).shares(0.3)
        assert list(shares) == ["b", "a"]
        assert shares["b"] == pytest.approx(0.64)


def test_mismatch_refuses_garbled_tables():
    with pytest.raises(ValueError):
        legexpo.Mismatch.read({"sets": []})
    with pytest.raises(ValueError):
        legexpo.Mismatch.read({"sets": [{"group": "a", "sigma_db": [0.1, 0.2]}]})
    with pytest.raises(ValueError):
        legexpo.Mismatch.read({"sets": [{"sigma_db": [0.1, 0.2, 0.3]}]})
    with pytest.raises(ValueError):
        legexpo.Mismatch.read(mismatch_table()).sigma_level_db(0.45)

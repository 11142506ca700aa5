import numpy as np
import pytest

import clamp

TIME = np.linspace(0, 40e-6, 4001)


def response(damping, natural=2 * np.pi * 200e3, depth=-2e-3, final=-0.5e-3, start=1.08):
    """Second-order return from a dip of depth to final after the edge."""
    after = np.clip(TIME - clamp.EDGE_S, 0, None)
    damped = natural * np.sqrt(max(1 - damping**2, 1e-12))
    envelope = np.exp(-damping * natural * after)
    shape = envelope * (np.cos(damped * after) + damping * natural / damped * np.sin(damped * after))
    value = start + final + (depth - final) * shape
    value[TIME < clamp.EDGE_S] = start
    return value


def test_second_order_overshoot_known_answer():
    damping = 0.3
    before, overshoot, rings = clamp.step_figures(TIME, response(damping))
    assert before == pytest.approx(1.08)
    # a second-order step overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 37.2% at zeta = 0.3
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2)), rel=0.02)
    assert rings >= 3


def test_first_order_return_does_not_ring():
    after = np.clip(TIME - clamp.EDGE_S, 0, None)
    value = 1.08 - 0.5e-3 - 1.5e-3 * np.exp(-after / 1e-6)
    value[TIME < clamp.EDGE_S] = 1.08
    _, overshoot, rings = clamp.step_figures(TIME, value)
    assert overshoot == pytest.approx(0, abs=0.01)
    assert rings == 0


def test_rising_excursion_counts_the_same():
    falling = clamp.step_figures(TIME, response(0.3))
    rising = clamp.step_figures(TIME, 2.16 - response(0.3))
    assert rising[1] == pytest.approx(falling[1])
    assert rising[2] == falling[2]


def write_run(folder, before_high, damping_low=1.0, damping_high=0.3):
    frequency = np.logspace(1, 8, 561)
    for level, second, damping, start in (("0", 1e7, damping_low, 1.08), ("0.15", 1e5, damping_high, before_high)):
        loop = 100 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second))
        np.savetxt(folder / f"clamp_loop_{level}.txt", np.column_stack([frequency, loop.real, frequency, loop.imag]))
        vc = response(damping, start=start)
        np.savetxt(folder / f"clamp_step_{level}.txt", np.column_stack([TIME, vc, TIME, np.full_like(TIME, float(level))]))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_level_in_either_order(tmp_path, swap):
    write_run(tmp_path, 1.081, *((0.3, 1.0) if swap else (1.0, 0.3)))
    found = clamp.figures(tmp_path)
    assert found["overshoot_pct"] == pytest.approx(37.2, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(52.56, abs=0.3)
    assert found["hold_mv"] == pytest.approx(1.0, abs=0.01)


def test_clamp_that_does_not_hold_fails(tmp_path):
    write_run(tmp_path, 1.23)
    with pytest.raises(ValueError):
        clamp.figures(tmp_path)


def test_missing_step_file_fails(tmp_path):
    write_run(tmp_path, 1.081)
    (tmp_path / "clamp_step_0.txt").unlink()
    with pytest.raises(ValueError):
        clamp.figures(tmp_path)

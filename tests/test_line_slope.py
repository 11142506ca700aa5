import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402


def test_known_answer():
    # 1 dB more output over the 0.36 V of the supply range is 2.78 dB/V
    slope = plot_datasheet.line_slope([1e-6], [1e-6 * 10 ** (1 / 20)])
    assert slope[0] == pytest.approx(1 / 0.36, rel=1e-6)


def test_sign_follows_the_output():
    rising = plot_datasheet.line_slope([1e-6, 2e-6], [1.1e-6, 1.8e-6])
    assert rising[0] > 0 > rising[1]
    assert rising[0] == pytest.approx(20 * np.log10(1.1) / 0.36)
    assert rising[1] == pytest.approx(20 * np.log10(0.9) / 0.36)


@pytest.mark.parametrize("low, high", [([0.0], [1e-6]), ([1e-6], [-1e-6]), ([np.nan], [1e-6])])
def test_dead_or_garbled_output_fails(low, high):
    with pytest.raises(ValueError):
        plot_datasheet.line_slope(low, high)


def test_falling_supplies_fail():
    with pytest.raises(ValueError):
        plot_datasheet.line_slope([1e-6], [1e-6], supplies=(1.98, 1.62))

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import coefficients  # noqa: E402


@pytest.fixture(scope="module")
def caps():
    return coefficients.fit()


def test_outer_integrators_near_the_planned_value(caps):
    assert caps["cf1"] == pytest.approx(0.89e-12, abs=0.01e-12)
    assert caps["cf3"] == caps["cf1"]


def test_corner_and_dc_gain(caps):
    assert coefficients.response_db(2e6, caps)[0] == pytest.approx(-3.0103, abs=1e-3)
    assert abs(coefficients.node_gains(0.0, caps)[0, 2]) == pytest.approx(1.0, abs=1e-9)


def test_stopband_of_the_fit(caps):
    assert coefficients.response_db(8e6, caps)[0] == pytest.approx(-35.3, abs=0.2)


def test_middle_node_scaled_to_the_output(caps):
    grid = np.logspace(4, np.log10(25e6), 600)
    peaks = np.abs(coefficients.node_gains(grid, caps)).max(axis=0)
    assert peaks[1] == pytest.approx(peaks[2], rel=1e-3)


def test_doubled_feedback_capacitor_moves_the_corner(caps):
    wider = dict(caps, cf1=2 * caps["cf1"], cf3=2 * caps["cf3"])
    assert coefficients.response_db(2e6, wider)[0] < -6


def test_prototype_magnitude():
    assert coefficients.butterworth_db(2e6) == pytest.approx(-3.0103, abs=1e-4)
    assert coefficients.butterworth_db(4e6) == pytest.approx(-18.129, abs=1e-3)

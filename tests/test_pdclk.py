"""heiquad/bench_pdclk.py: vdd_search's level and its settling in power-down."""

import numpy as np
import pytest

from heiquad import bench_pdclk, measure


def test_settled_level():
    time = np.linspace(0.0, 2e-6, 201)
    level = np.full_like(time, 4.3e-3)
    level[:50] = 0.2  # the start, outside the window
    search, drift = bench_pdclk.search_supply(time, level, 1e-6, 2e-6)
    assert search == pytest.approx(4.3e-3, rel=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slope", [+2e3, -2e3])
def test_moving_level_fails(slope):
    # 2 mV over the 1 us window, either way
    time = np.linspace(0.0, 2e-6, 201)
    with pytest.raises(measure.MeasureError, match="moved"):
        bench_pdclk.search_supply(time, 0.1 + slope * time, 1e-6, 2e-6)


def test_slow_drift_is_read():
    # 0.5 mV over the window passes and is read with its sign
    time = np.linspace(0.0, 2e-6, 201)
    search, drift = bench_pdclk.search_supply(time, 0.1 - 500.0 * time, 1e-6, 2e-6)
    assert drift == pytest.approx(-0.5, rel=1e-6)
    assert search == pytest.approx(0.1 - 500.0 * 1.5e-6, rel=1e-9)


@pytest.mark.parametrize("time, level", [
    (np.linspace(0.0, 1.5e-6, 151), np.zeros(151)),
    (np.linspace(0.0, 2e-6, 201), np.full(201, np.nan)),
    (np.linspace(0.0, 2e-6, 201), np.zeros(200)),
])
def test_bad_data_fails(time, level):
    with pytest.raises(measure.MeasureError):
        bench_pdclk.search_supply(time, level, 1e-6, 2e-6)

"""heiquad.trim.search_code on a monotonic synthetic fp(code), checked against brute force."""

import numpy as np
import pytest

from heiquad.measure import MeasureError
from heiquad.trim import TrimError, search_code


def fp_of_code(code):
    return 1.4e6 * ((32 + code) / 32) ** 0.5


ALL_FP = np.array([fp_of_code(c) for c in range(128)])  # 1.4 MHz .. 3.12 MHz


class Counter:
    """measure(code) that counts its calls and refuses to run a code twice."""

    def __init__(self, fp=fp_of_code):
        self.fp = fp
        self.calls = []

    def __call__(self, code):
        assert code not in self.calls, f"code {code} measured twice"
        assert isinstance(code, int)
        self.calls.append(code)
        return self.fp(code)


def nearest_distance(target, lo=0, hi=127):
    return np.min(np.abs(ALL_FP[lo : hi + 1] - target))


TARGETS = np.concatenate(
    (
        np.linspace(ALL_FP[0], ALL_FP[-1], 157),  # across the range, both ends included
        ALL_FP[[0, 1, 2, 63, 64, 65, 126, 127]],  # exactly on codes
        (ALL_FP[:-1] + ALL_FP[1:])[[0, 40, 126]] / 2,  # half way between codes
        [2.0e6],
    )
)


@pytest.mark.parametrize("target", TARGETS)
def test_nearest_code_in_at_most_8_runs(target):
    m = Counter()
    code, fp, seen = search_code(m, target)
    assert len(m.calls) <= 8
    assert 0 <= code <= 127
    assert fp == fp_of_code(code)
    assert abs(fp - target) == pytest.approx(nearest_distance(target), abs=1e-6)
    assert seen == {c: fp_of_code(c) for c in m.calls}
    assert list(seen) == sorted(seen)


def test_brute_force_many_targets_run_count():
    runs = []
    for target in np.linspace(ALL_FP[0], ALL_FP[-1], 1001):
        m = Counter()
        code, fp, _ = search_code(m, target)
        runs.append(len(m.calls))
        brute = int(np.argmin(np.abs(ALL_FP - target)))
        assert abs(ALL_FP[code] - target) <= abs(ALL_FP[brute] - target) + 1e-9
    assert max(runs) <= 8
    assert min(runs) == 7  # 7 bits; the 8th run only when code 0 is needed


def test_target_2mhz_code():
    code, fp, seen = search_code(Counter(), 2.0e6)
    # fp(code) = 2.0 MHz at code = 32*((2/1.4)^2 - 1) = 33.3
    assert code == 33
    assert fp == pytest.approx(1.99531e6, rel=1e-5)
    assert 64 in seen and 32 in seen


@pytest.mark.parametrize("target, words", [(1.3e6, "below"), (ALL_FP[0] * 0.999, "below"), (3.2e6, "above"), (ALL_FP[-1] * 1.001, "above")])
def test_target_outside_the_range(target, words):
    m = Counter()
    with pytest.raises(TrimError, match=words) as info:
        search_code(m, target)
    assert len(m.calls) <= 8
    msg = str(info.value)
    end = 0 if words == "below" else 127
    assert f"fp({end}) = {ALL_FP[end]:.6g} Hz" in msg
    assert info.value.measured[end] == ALL_FP[end]
    assert isinstance(info.value, MeasureError)


def test_sub_range_and_budget():
    m = Counter()
    code, fp, seen = search_code(m, 2.0e6, lo=20, hi=40, max_runs=5)
    assert len(m.calls) <= 5
    assert abs(fp - 2.0e6) == pytest.approx(nearest_distance(2.0e6, 20, 40))
    with pytest.raises(TrimError, match="below"):
        search_code(Counter(), 2.0e6, lo=50, hi=60)
    with pytest.raises(TrimError, match="max_runs"):
        search_code(Counter(), 2.0e6, max_runs=7)


def test_fp_not_increasing():
    with pytest.raises(TrimError, match="increase"):
        search_code(Counter(lambda c: 3.0e6 - 1e4 * c), 2.0e6)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, None, "2 MHz", float("inf")])
def test_measure_returns_garbage(bad):
    with pytest.raises(TrimError, match="measure"):
        search_code(lambda c: bad, 2.0e6)


def test_bad_arguments():
    for kwargs in ({"target": float("nan")}, {"target": -1.0}, {"target": 2e6, "lo": 10, "hi": 5}, {"target": 2e6, "lo": 0.5}, {"target": 2e6, "max_runs": True}):
        with pytest.raises(TrimError):
            search_code(Counter(), **kwargs)

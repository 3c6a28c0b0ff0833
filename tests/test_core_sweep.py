# tests of the core sweep's readers: the advance a window and the locked ranges

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import core_sweep  # noqa: E402


def record(advance, start=0.6, width=0.25e-9, period=1.0e-9):
    """A stored core run whose ring moved by a known advance a window."""
    final = (start + core_sweep.WINDOWS * advance) % 1.0
    return {"rail": 1.0, "width": width, "period": period, "start": start, "final": final}


@pytest.mark.parametrize("advance", [0.25, 0.26, 0.24, 0.2403, 0.2597])
def test_advance_known_answer(advance):
    # nominal W/T is 0.25; the whole periods come back within half a period over the windows
    assert core_sweep.core_advance(record(advance)) == pytest.approx(advance, abs=1e-9)


def test_advance_follows_the_width_not_a_factor_of_two():
    # a run whose ring moved by 0.125 a window is read as 0.125 with W/T = 0.125, not 0.25
    assert core_sweep.core_advance(record(0.125, width=0.125e-9)) == pytest.approx(0.125, abs=1e-9)
    assert core_sweep.core_advance(record(0.25, width=0.25e-9)) == pytest.approx(0.25, abs=1e-9)


def test_advance_sign_of_start_and_final():
    # swapping the start and final phases changes the answer
    forward = record(0.26)
    swapped = dict(forward, start=forward["final"], final=forward["start"])
    assert core_sweep.core_advance(swapped) != pytest.approx(0.26, abs=1e-3)


def test_locks_found_in_either_order():
    rails = np.round(np.arange(0.90, 1.001, 0.01), 3)
    nominal = np.linspace(0.2, 0.3, len(rails))
    advance = nominal.copy()
    advance[3:7] = 0.25          # flat from 0.93 to 0.96
    found = core_sweep.locks(rails, advance, nominal)
    assert len(found) == 1
    first, last, value = found[0]
    assert (first, last) == (pytest.approx(0.93), pytest.approx(0.96))
    assert value == pytest.approx(0.25)
    # the same sweep read from the top rail down finds the same range
    backward = core_sweep.locks(rails[::-1], advance[::-1], nominal[::-1])
    assert sorted(backward[0][:2]) == [pytest.approx(0.93), pytest.approx(0.96)]


def test_no_lock_when_the_advance_follows_the_nominal():
    rails = np.round(np.arange(0.90, 1.001, 0.01), 3)
    nominal = np.linspace(0.2, 0.3, len(rails))
    assert core_sweep.locks(rails, nominal, nominal) == []


def test_nearest_fraction():
    assert core_sweep.nearest_fraction(1 / 6 + 0.001) == "1/6"
    assert core_sweep.nearest_fraction(0.25) == "1/4"
    assert core_sweep.nearest_fraction(0.3333) == "1/3"
    assert core_sweep.nearest_fraction(0.2891) == "-"


def test_compare_refuses_a_garbled_record():
    with pytest.raises(KeyError):
        core_sweep.core_advance({"rail": 1.0, "start": 0.6, "final": 0.2})

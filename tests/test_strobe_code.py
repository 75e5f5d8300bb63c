import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from strobe_code import centre_code  # noqa: E402

UI = 500e-12
CODES = np.array([0, 16, 32, 48, 64, 80, 96, 112, 127])


def phases(base, step, codes=CODES, skew=0.0):
    """Rising-edge phases modulo the strobe period of a line with a constant step."""
    delay = base + step * codes + skew
    return np.mod(delay, 2 * UI)


def test_lowest_code_on_the_centre():
    # clke at 300 ps + 20 ps a code, eye centre at 100 ps: codes 15, 40, 65 ... hit it
    even = phases(300e-12, 20e-12)
    odd = phases(800e-12, 20e-12)
    choice = centre_code(CODES, even, odd, centre=100e-12, ui=UI)
    assert choice.code == 15
    assert abs(choice.offset) < 0.01


def test_aperture_moves_the_code_the_right_way():
    even = phases(300e-12, 20e-12)
    odd = phases(800e-12, 20e-12)
    later = centre_code(CODES, even, odd, centre=100e-12, ui=UI, aperture=60e-12)
    # a later decision instant needs three codes less delay
    assert later.code == 12


def test_duty_cycle_error_is_split_between_samplers():
    even = phases(300e-12, 20e-12)
    odd = phases(800e-12, 20e-12, skew=40e-12)
    choice = centre_code(CODES, even, odd, centre=100e-12, ui=UI)
    assert choice.code == 14
    assert choice.even_offset == pytest.approx(-0.04, abs=1e-6)
    assert choice.odd_offset == pytest.approx(0.04, abs=1e-6)
    assert abs(choice.offset) == pytest.approx(0.04, abs=1e-6)


@pytest.mark.parametrize("tolerance, code", [(0.0, 57), (0.01, 35), (0.025, 13)])
def test_lowest_code_within_tolerance(tolerance, code):
    # 23 ps a code: the crossings at codes 13, 35 and 57 miss the centre by 11, 5 and 1 ps
    even = phases(290e-12, 23e-12)
    odd = phases(790e-12, 23e-12)
    assert centre_code(CODES, even, odd, 100e-12, UI, tolerance=tolerance).code == code


@pytest.mark.parametrize("skew", [40e-12, -40e-12])
def test_worse_sampler_either_way(skew):
    even = phases(300e-12, 20e-12)
    odd = phases(800e-12, 20e-12, skew=skew)
    choice = centre_code(CODES, even, odd, centre=100e-12, ui=UI, tolerance=0.0)
    assert choice.offset == pytest.approx(choice.odd_offset if abs(choice.odd_offset) > abs(choice.even_offset)
                                          else choice.even_offset)
    assert abs(choice.offset) == pytest.approx(0.04, abs=1e-6)


def test_garbled_inputs_fail():
    even = phases(300e-12, 20e-12)
    odd = phases(800e-12, 20e-12)
    with pytest.raises(ValueError):
        centre_code(CODES[::-1], even, odd, 100e-12, UI)
    with pytest.raises(ValueError):
        centre_code(CODES[:-1], even[:-1], odd[:-1], 100e-12, UI)
    broken = even.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        centre_code(CODES, broken, odd, 100e-12, UI)
    with pytest.raises(ValueError):
        centre_code(CODES, even[:-2], odd, 100e-12, UI)


def test_falling_delay_fails():
    with pytest.raises(ValueError):
        centre_code(CODES, phases(300e-12, -20e-12), phases(800e-12, -20e-12), 100e-12, UI)

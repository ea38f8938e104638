import pytest

from rtwo import tune


def test_margin_takes_the_narrower_side():
    assert tune.margin(2.35, 2.60) == pytest.approx(0.025)
    assert tune.margin(2.40, 2.70) == pytest.approx(0.025)
    assert tune.margin(2.45, 2.70) == pytest.approx(-0.025)


def test_code_follows_an_asymmetric_fine_range():
    # fine range from 2.28 to 2.52 GHz at code 4 with 1.5 % steps: code 7 covers 2.425 to 2.575
    assert tune.choose_code(0.0375, 2.28, 2.52) == 7
    assert tune.choose_code(0.0375, 2.28 + 0.0375, 2.52 + 0.0375) == 6


def test_code_is_clipped_to_the_bank():
    assert tune.choose_code(0.04, 1.9, 2.0) == 7
    assert tune.choose_code(0.04, 3.0, 3.2) == 0


def test_falling_step_fails():
    with pytest.raises(ValueError):
        tune.choose_code(-0.04, 2.3, 2.6)
    with pytest.raises(ValueError):
        tune.choose_code(0.0, 2.3, 2.6)

import pytest

from kairn import schematic_bench

CASES = "tests/cases"


def test_gain_and_step_of_a_run():
    gain, step = schematic_bench.read(schematic_bench.Path(f"{CASES}/schematic_good"))
    assert gain == pytest.approx(-0.5)
    assert step == pytest.approx(-0.25)


def test_a_missing_measure_fails():
    with pytest.raises(ValueError, match="low_b"):
        schematic_bench.read(schematic_bench.Path(f"{CASES}/schematic_missing"))


def test_difference_keeps_its_sign_and_refuses_a_zero_reference():
    assert schematic_bench.difference_pct(0.0, -0.6) == pytest.approx(-100.0)
    assert schematic_bench.difference_pct(-0.63, -0.6) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        schematic_bench.difference_pct(0.5, 0.0)

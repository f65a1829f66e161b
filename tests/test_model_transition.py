import numpy as np
import pytest

from kairn import measure

LSB = measure.LSB


def shifted(edge_lsb):
    """An ideal quantizer whose transitions sit edge_lsb above the ideal ones."""
    def convert(vin):
        return np.array([measure.ideal_code(value - edge_lsb * LSB) for value in np.atleast_1d(vin)])
    return convert


def test_distance_up_to_a_known_transition():
    # every transition sits 0.25 LSB above its ideal level
    convert = shifted(0.25)
    edge = -0.9 + 130 * LSB + 0.25 * LSB
    assert measure.transition_distance_lsb(convert, edge - 0.1 * LSB, 129, 130) == pytest.approx(0.1, abs=1e-5)


def test_distance_down_to_a_known_transition():
    convert = shifted(0.25)
    edge = -0.9 + 130 * LSB + 0.25 * LSB
    assert measure.transition_distance_lsb(convert, edge + 0.3 * LSB, 130, 129) == pytest.approx(0.3, abs=1e-5)


def test_the_transition_is_taken_on_the_side_of_the_code_read():
    # 0.1 LSB above the lower edge of code 130, so 0.9 LSB below its upper edge
    convert = shifted(0.0)
    vin = -0.9 + 130 * LSB + 0.1 * LSB
    assert measure.transition_distance_lsb(convert, vin, 130, 131) == pytest.approx(0.9, abs=1e-5)
    assert measure.transition_distance_lsb(convert, vin, 130, 129) == pytest.approx(0.1, abs=1e-5)


def test_a_code_two_away_is_reached_through_the_code_between():
    convert = shifted(0.0)
    vin = -0.9 + 130 * LSB + 0.4 * LSB
    assert measure.transition_distance_lsb(convert, vin, 130, 132) == pytest.approx(1.6, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.05, 0.4), (0.4, 0.05)])
def test_largest_distance_is_taken_in_either_order(first, second):
    convert = shifted(0.0)
    inputs = [-0.9 + 100 * LSB - first * LSB, 0.0 + 0.5 * LSB, -0.9 + 60 * LSB + second * LSB]
    modelled = convert(np.array(inputs))
    codes = modelled + np.array([1, 0, -1])
    differing, largest = measure.transition_distances_lsb(convert, inputs, codes, modelled)
    assert [item[:3] for item in differing] == [(0, 100, 99), (2, 59, 60)]
    assert [item[3] for item in differing] == pytest.approx([first, second], abs=1e-5)
    assert largest == pytest.approx(0.4, abs=1e-5)


def test_agreeing_codes_give_zero():
    convert = shifted(0.0)
    inputs = [-0.5, 0.1, 0.7]
    assert measure.transition_distances_lsb(convert, inputs, convert(np.array(inputs)),
                                            convert(np.array(inputs))) == ([], 0.0)


def test_a_code_beyond_reach_fails():
    # a converter stuck at one code has no transition anywhere near
    def stuck(vin):
        return np.full(np.atleast_1d(vin).shape, 128)

    with pytest.raises(ValueError, match="not reached"):
        measure.transition_distance_lsb(stuck, 0.0, 128, 129)

    # code 128 widened to 4 LSB, so its input sits 2 LSB from either edge
    def wide(vin):
        vin = np.atleast_1d(vin)
        return np.array([128 if abs(value) < 2 * LSB else measure.ideal_code(value) for value in vin])

    with pytest.raises(ValueError, match="not reached"):
        measure.transition_distances_lsb(wide, [0.0], [129], [128])
    assert measure.transition_distance_lsb(wide, 0.0, 128, 129, reach=2.5) == pytest.approx(2.0, abs=1e-5)


@pytest.mark.parametrize("vin, code, toward, message", [
    (float("nan"), 128, 129, "not finite"),
    (0.001, 128, 128, "agree"),
    (0.001, 127, 128, "reads 128"),
    (0.001, 128, 256, "not a code"),
    (0.001, 128, 128.5, "not a code"),
])
def test_garbled_input_fails(vin, code, toward, message):
    with pytest.raises(ValueError, match=message):
        measure.transition_distance_lsb(shifted(0.0), vin, code, toward)


def test_unequal_lists_fail():
    with pytest.raises(ValueError, match="equal"):
        measure.transition_distances_lsb(shifted(0.0), [0.0, 0.1], [128], [128, 129])
    with pytest.raises(ValueError, match="equal"):
        measure.transition_distances_lsb(shifted(0.0), [], [], [])

import numpy as np
import pytest

from kairn import measure

CASES = "tests/cases"


def quantized_sine(cycles=49, samples=4096, amplitude=0.9):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    vin = amplitude * np.sin(phase)
    return np.array([measure.ideal_code(v) for v in vin], dtype=float)


def test_ideal_quantized_full_scale_sine_is_eight_bits():
    assert measure.enob_bits(quantized_sine(cycles=1021)) == pytest.approx(8.0, abs=0.05)


def test_enob_drops_one_bit_for_seven_bit_quantization():
    codes = np.floor(quantized_sine(cycles=1021) / 2)
    assert measure.enob_bits(codes) == pytest.approx(7.0, abs=0.1)


def test_sfdr_reads_a_known_harmonic():
    n = np.arange(100)
    tone = np.sin(2 * np.pi * 49 * n / 100)
    third = 10 ** (-58 / 20) * np.sin(2 * np.pi * 3 * 49 * n / 100 + 0.4)
    assert measure.sfdr_db(tone + third) == pytest.approx(58.0, abs=0.01)


def test_ideal_code_edges():
    lsb = measure.LSB
    assert measure.ideal_code(-0.9 + 0.5 * lsb) == 0
    assert measure.ideal_code(-0.9 + 1.5 * lsb) == 1
    assert measure.ideal_code(0.88) == 253
    assert measure.ideal_code(-0.88) == 2
    assert measure.ideal_code(1.2) == 255
    assert measure.ideal_code(-1.2) == 0


def test_code_errors_remove_offset_and_keep_sign():
    lsb = measure.LSB
    inputs = [-0.9 + (c + 0.5) * lsb for c in (10, 100, 200)]
    errors = measure.code_errors_lsb([12, 102, 201], inputs)
    assert errors == pytest.approx([1 / 3, 1 / 3, -2 / 3])


@pytest.mark.parametrize("low, high", [(3, 4), (4, 5)])
def test_swapped_bit_weights_show_dnl_spike_at_the_carry(low, high):
    weights = [1, 2, 4, 8, 16, 32, 64, 128]
    weights[low], weights[high] = weights[high], weights[low]
    dnl, inl = measure.dnl_inl(measure.levels_from_weights(weights))
    carry = 2 ** high - 1
    assert int(np.argmax(np.abs(dnl))) == carry
    assert dnl[carry] < -1
    assert abs(dnl[carry - 1]) < abs(dnl[carry])


def test_ideal_dac_has_no_dnl_or_inl():
    dnl, inl = measure.dnl_inl(measure.levels_from_weights([1, 2, 4, 8, 16, 32, 64, 128]))
    assert np.abs(dnl).max() < 1e-12
    assert np.abs(inl).max() < 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    enob = [("tt", 7.6), ("ss_cold", 7.25), ("ff_hot", 7.4)][::order]
    assert measure.worst(enob, lower_is_worse=True) == ("ss_cold", 7.25)
    settle = [("tt", 0.1), ("ss_cold", 0.4)][::order]
    assert measure.worst(settle, lower_is_worse=False) == ("ss_cold", 0.4)


def test_worst_refuses_empty_or_missing_figures():
    with pytest.raises(ValueError):
        measure.worst([], lower_is_worse=True)
    with pytest.raises(ValueError):
        measure.worst([("tt", 7.5), ("ss_hot", float("nan"))], lower_is_worse=True)


def test_code_file_reads():
    assert measure.read_codes(f"{CASES}/codes_good.txt") == [(412.5, 128), (512.5, 3), (612.5, 255)]


@pytest.mark.parametrize("name", ["codes_empty.txt", "codes_truncated.txt", "codes_garbled.txt",
                                  "codes_out_of_range.txt"])
def test_bad_code_files_fail(name):
    with pytest.raises(ValueError):
        measure.read_codes(f"{CASES}/{name}")


def test_missing_code_file_fails():
    with pytest.raises(OSError):
        measure.read_codes(f"{CASES}/no_such_file.txt")


def sine_record(delay, codes_from=None):
    """Codes of an ideal converter sampling a sine a delay before each nominal instant."""
    time = np.arange(0, 2e-6, 0.25e-9)
    signal = 0.827 * np.cos(2 * np.pi * 1.875e6 * time)
    instants = 30e-9 + 100e-9 * np.arange(16)
    codes = [measure.ideal_code(v) for v in np.interp(instants - delay, time, signal)]
    return codes, instants, time, signal


@pytest.mark.parametrize("delay", [0.3e-9, 0.8e-9])
def test_aperture_fit_returns_a_known_delay(delay):
    codes, instants, time, signal = sine_record(delay)
    found, offset = measure.aperture_fit(np.array(codes) + 2, instants, time, signal)
    assert found == pytest.approx(delay, abs=0.1e-9)
    assert offset == pytest.approx(2.0, abs=0.2)


def test_aperture_fit_of_a_swapped_slope_falls_outside_the_window():
    # an input that leads instead of lagging gives a negative delay, which the window refuses
    codes, instants, time, signal = sine_record(-0.6e-9)
    found, _ = measure.aperture_fit(codes, instants, time, signal)
    assert found == pytest.approx(-0.6e-9, abs=0.1e-9)
    assert not 0 <= found <= 1.5e-9


def test_aperture_fit_finds_a_slipped_cycle():
    codes, instants, time, signal = sine_record(8.33e-9)
    found, _ = measure.aperture_fit(codes, instants, time, signal)
    assert found > 1.5e-9


def test_aperture_fit_refuses_a_short_record():
    with pytest.raises(ValueError):
        measure.aperture_fit([1, 2], [0.0, 1e-9], np.array([0.0, 1.0]), np.array([0.0, 0.0]))

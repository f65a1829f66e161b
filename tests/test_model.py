import math

import numpy as np
import pytest

from kairn import measure, model

CASES = "tests/cases"
WEIGHTS = [1, 2, 4, 8, 16, 32, 64, 64, 64, 1]
UNIT = 0.2


def ideal_table(heavy=None, rest=20.0):
    """Unit-length cells of 0.2 fF a unit over 0.2 fF of common strip; one cell may carry an extra unit."""
    weights = np.array(WEIGHTS, dtype=float) * UNIT
    if heavy is not None:
        weights[heavy] += UNIT
    common = np.full(model.CELLS, UNIT)
    strips = {"topp": np.array([weights + common, common]), "topn": np.array([common, weights + common])}
    return model.CapacitorTable(strips, 0.0, {"topp": rest, "topn": rest})


def quiet(table, offset=0.0):
    return model.Converter(table, 0.9, 0.9, 27.0, offset, 0.0, False)


def near_nyquist(samples=32, cycles=15, delay=0.3e-9, spread=40e-12, amplitude=0.85):
    """A sine held after an input-dependent delay: delay + spread * x^2, x in volts."""
    rate = 10e6
    omega = 2 * math.pi * cycles * rate / samples
    time = np.arange(samples) / rate
    x = amplitude * np.sin(omega * time)
    slope = amplitude * omega * np.cos(omega * time)
    held = amplitude * np.sin(omega * (time - delay - spread * x ** 2))
    return x, slope, held


def test_slope_terms_recover_a_delay_distortion_that_a_static_fit_misses():
    x, slope, held = near_nyquist()
    true_error = -slope * 40e-12 * x ** 2
    with_slope = model.fit_distortion(x, slope, held)
    static = model.fit_distortion(x, slope, held, with_slope=False)

    assert with_slope.slope[0] == pytest.approx(-0.3e-9, rel=0.02)
    assert with_slope.slope[2] == pytest.approx(-40e-12, rel=0.05)
    rms = math.sqrt(np.mean(true_error ** 2))
    assert math.sqrt(np.mean(with_slope.error(x, slope) ** 2)) == pytest.approx(rms, rel=0.1)
    assert math.sqrt(np.mean(static.error(x, slope) ** 2)) < 0.1 * rms


def test_fitted_sfdr_follows_the_record():
    x, slope, held = near_nyquist()
    fitted = model.fit_distortion(x, slope, held)
    assert measure.sfdr_db(fitted.held(x, slope)) == pytest.approx(measure.sfdr_db(held), abs=0.5)


def test_ideal_weights_give_zero_dnl_and_inl():
    dnl, inl = quiet(ideal_table()).linearity()
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


def test_a_heavy_weight_shows_its_spike_at_its_code_and_sign():
    # the weight 32 one unit heavy widens code 31 and closes code 63
    dnl, _ = quiet(ideal_table(heavy=5)).linearity()
    assert dnl[31] == pytest.approx(1.0, abs=0.05)
    assert dnl[63] == pytest.approx(-1.0, abs=0.05)
    others = np.delete(dnl, [31, 63, 95, 127, 159, 191, 223])
    assert np.abs(others).max() < 0.05


def test_a_comparator_offset_shifts_the_codes_by_its_count_and_way():
    table = ideal_table()
    converter = quiet(table)
    centres = (np.arange(20, 240, 7) + 0.5) * measure.LSB - measure.FULL_SCALE
    plain = converter.convert(centres)
    assert np.array_equal(plain, np.arange(20, 240, 7))
    pins = 3 * measure.LSB * converter.alpha()
    assert np.array_equal(quiet(table, pins).convert(centres), plain - 3)
    assert np.array_equal(quiet(table, -pins).convert(centres), plain + 3)


def test_the_table_of_a_known_netlist():
    table = model.read_table(f"{CASES}/dac_caps_good.spice")
    for side in model.SIDES:
        assert table.weights(side) == pytest.approx(np.array(WEIGHTS) * UNIT, abs=1e-9)
        assert table.rest[side] == pytest.approx(10.0, abs=1e-9)
        assert table.total(side) == pytest.approx(10 + UNIT * (2 * 10 + sum(WEIGHTS)), abs=1e-9)
    assert table.between == 0.0


@pytest.mark.parametrize("name", ["dac_caps_garbled.spice", "dac_caps_no_cell.spice",
                                  "dac_caps_incomplete.spice", "no_such_file.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises((ValueError, OSError)):
        model.read_table(f"{CASES}/{name}")


def test_totals_below_the_strips_fail():
    table = ideal_table()
    with pytest.raises(ValueError):
        table.with_totals({"topp": 10.0, "topn": 100.0})


def test_ideal_converter_reads_a_quantized_sine():
    _, vin, slope = model.sine()
    codes = quiet(ideal_table()).convert(vin, slope)
    ideal = np.clip(np.ceil((vin + measure.FULL_SCALE) / measure.LSB) - 1, 0, 255)
    assert np.array_equal(codes, ideal)


def test_linearity_does_not_see_a_large_offset():
    table = ideal_table()
    pins = 40 * measure.LSB * quiet(table).alpha()
    for offset in (pins, -pins):
        dnl, inl = quiet(table, offset).linearity()
        assert np.abs(dnl).max() < 1e-9
        assert np.abs(inl).max() < 1e-9

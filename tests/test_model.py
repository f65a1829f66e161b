import math
import re
from pathlib import Path

import numpy as np
import pytest

from kairn import measure, model, model_bench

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


# sampling records of the model bench

def record_samples(record, held_of_x, slope_term=0.0):
    """x, slope and held samples of a bench record for a held value given as a function of x."""
    starts = (model_bench.SAMPLING_START + np.arange(model_bench.SAMPLING_SAMPLES)) * model_bench.SAMPLING_PERIOD
    angle = 2 * math.pi * record.frequency * (starts + model_bench.SAMPLING_TRACK)
    x = record.amplitude * np.sin(angle)
    slope = record.amplitude * 2 * math.pi * record.frequency * np.cos(angle)
    return x, slope, held_of_x(x) + slope_term * slope


def test_records_are_the_coherent_tones_of_the_row():
    fit, check = model_bench.FIT_RECORD, model_bench.CHECK_RECORD
    assert fit.frequency == pytest.approx(4.6875e6)
    assert check.frequency == pytest.approx(1.5625e6)
    assert fit.amplitude == pytest.approx(0.84966, abs=1e-5)
    assert check.amplitude == pytest.approx(0.45107, abs=1e-5)
    for record in (fit, check):
        assert math.gcd(record.cycles, model_bench.SAMPLING_SAMPLES) == 1


def test_a_cubic_fitted_on_one_record_predicts_the_other():
    # held = -0.6 x + 4e-3 x^3; the third harmonic falls by 20 log10(A^2) between the records
    cubic = lambda x: -0.6 * x + 4e-3 * x ** 3
    fit = record_samples(model_bench.FIT_RECORD, cubic, 1e-10)
    check = record_samples(model_bench.CHECK_RECORD, cubic, 1e-10)
    _, figures = model_bench.sampling_agreement(fit, check)

    amplitude = model_bench.CHECK_RECORD.amplitude
    expected = 20 * math.log10((0.6 * amplitude - 0.75 * 4e-3 * amplitude ** 3) / (0.25 * 4e-3 * amplitude ** 3))
    simulated, predicted = figures["check"]
    assert simulated == pytest.approx(expected, abs=0.01)
    assert predicted == pytest.approx(expected, abs=0.01)
    assert figures["fit"][1] == pytest.approx(figures["fit"][0], abs=0.01)


def fifth_order_records():
    """Fit and check records of a held value with fifth-order terms, static and in the slope:
    -0.6 x + 2e-3 x^3 + 3e-3 x^5 + dx/dt (1e-10 + 4e-12 x^2 + 6e-12 x^4)."""
    def held(record):
        x, slope, value = record_samples(record, lambda x: -0.6 * x + 2e-3 * x ** 3 + 3e-3 * x ** 5)
        return x, slope, value + slope * (1e-10 + 4e-12 * x ** 2 + 6e-12 * x ** 4)

    return held(model_bench.FIT_RECORD), held(model_bench.CHECK_RECORD)


def test_fifth_order_terms_fitted_on_one_record_predict_the_other():
    fit, check = fifth_order_records()
    distortion, figures = model_bench.sampling_agreement(fit, check)
    assert distortion.static == pytest.approx((0, -0.6, 0, 2e-3, 0, 3e-3), abs=1e-9)
    assert distortion.slope == pytest.approx((1e-10, 0, 4e-12, 0, 6e-12), abs=1e-15)
    simulated, predicted = figures["check"]
    assert predicted == pytest.approx(simulated, abs=0.01)
    assert figures["fit"][1] == pytest.approx(figures["fit"][0], abs=0.01)


def test_a_cubic_model_misses_the_fifth_order_on_the_check_record():
    # the cubic fit reads x^5 as x^3, so it foresees too large a third harmonic at -6 dBFS
    fit, check = fifth_order_records()
    cubic = model.fit_distortion(*fit, static_order=3, slope_order=2)
    assert cubic.static[4:] == (0.0, 0.0) and cubic.slope[3:] == (0.0, 0.0)
    assert measure.sfdr_db(cubic.held(*fit[:2])) == pytest.approx(measure.sfdr_db(fit[2]), abs=0.01)
    assert measure.sfdr_db(check[2]) - measure.sfdr_db(cubic.held(*check[:2])) > 3


def test_the_error_leaves_out_offset_gain_and_fixed_delay():
    distortion = model.Distortion((0.1, 2.0, 0.0, 0.0, 0.0, 0.4), (1e-9, 0.0, 0.0, 0.0, 3e-12))
    x = np.linspace(-0.9, 0.9, 7)
    slope = np.full_like(x, 2e7)
    assert distortion.error(x, slope) == pytest.approx((0.4 * x ** 5 + slope * 3e-12 * x ** 4) / 2.0)
    held = 0.1 + 2.0 * x + 0.4 * x ** 5 + slope * (1e-9 + 3e-12 * x ** 4)
    assert distortion.held(x, slope) == pytest.approx(held)


@pytest.mark.parametrize("orders", [(6, 4), (5, 5), (0, 2)])
def test_orders_outside_the_model_fail(orders):
    fit, _ = fifth_order_records()
    with pytest.raises(ValueError):
        model.fit_distortion(*fit, static_order=orders[0], slope_order=orders[1])


def test_the_fit_does_not_see_the_check_record():
    cubic = lambda x: -0.6 * x + 4e-3 * x ** 3
    fit = record_samples(model_bench.FIT_RECORD, cubic)
    check = record_samples(model_bench.CHECK_RECORD, cubic)
    spoilt = (check[0], check[1], check[2] + 1e-2 * check[0] ** 2)
    first, figures = model_bench.sampling_agreement(fit, check)
    second, spoilt_figures = model_bench.sampling_agreement(fit, spoilt)
    assert first == second
    assert spoilt_figures["check"][1] == figures["check"][1]
    assert spoilt_figures["check"][0] < figures["check"][0] - 10


def write_raw(path, time, vectors):
    names = ["time"] + list(vectors)
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([time] + list(vectors.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def held_run(folder, record, end, part=0):
    """A sampling.raw of one part whose plate difference is -0.6 times the input at the track edge,
    65 ns after that edge."""
    folder.mkdir(exist_ok=True)
    time = np.arange(0, end, 0.1e-9)
    lag = model_bench.SAMPLING_HOLD_READ - model_bench.SAMPLING_TRACK
    ahead = part * model_bench.SAMPLING_SAMPLES // model_bench.SAMPLING_PARTS * model_bench.SAMPLING_PERIOD
    difference = -0.6 * record.amplitude * np.sin(2 * math.pi * record.frequency * (time + ahead - lag))
    write_raw(folder / "sampling.raw", time, {"v(xcore.topp)": 0.3 + difference / 2,
                                              "v(xcore.topn)": 0.3 - difference / 2})
    return folder


def held_parts(folder, record, end):
    return [held_run(folder / f"part{part}", record, end, part) for part in range(model_bench.SAMPLING_PARTS)]


def test_the_held_samples_of_a_known_run(tmp_path):
    record = model_bench.CHECK_RECORD
    x, slope, held = model_bench.read_sampling(held_parts(tmp_path, record, 2.0e-6), record)
    assert x.size == 32
    for index, edge in ((0, 325e-9), (16, 1925e-9), (31, 3425e-9)):
        angle = 2 * math.pi * record.frequency * edge
        assert x[index] == pytest.approx(record.amplitude * math.sin(angle), rel=1e-9)
        assert slope[index] == pytest.approx(record.amplitude * 2 * math.pi * record.frequency * math.cos(angle),
                                             rel=1e-9)
    assert held == pytest.approx(-0.6 * x, abs=1e-4)


def test_the_second_part_runs_ahead_by_half_the_record():
    record = model_bench.FIT_RECORD
    assert "phase=0 " in model_bench.sampling_parameters(record, 0)
    half = 16 * model_bench.SAMPLING_PERIOD
    expected = (360 * record.frequency * half) % 360
    assert f"phase={expected:.9g} " in model_bench.sampling_parameters(record, 1)
    assert "conversions=19" in model_bench.sampling_parameters(record, 1)


def test_parts_swapped_or_missing_fail_or_show(tmp_path):
    record = model_bench.FIT_RECORD
    parts = held_parts(tmp_path, record, 2.0e-6)
    with pytest.raises(RuntimeError):
        model_bench.read_sampling(parts[:1], record)
    _, _, held = model_bench.read_sampling(parts[::-1], record)
    x, _, _ = model_bench.read_sampling(parts, record)
    assert np.max(np.abs(held + 0.6 * x)) > 0.1


def test_a_run_that_stops_short_fails(tmp_path):
    record = model_bench.FIT_RECORD
    with pytest.raises(RuntimeError):
        model_bench.read_sampling(held_parts(tmp_path, record, 1.75e-6), record)


def test_a_missing_or_garbled_run_fails(tmp_path):
    record = model_bench.FIT_RECORD
    parts = [tmp_path / "part0", tmp_path / "part1"]
    for folder in parts:
        folder.mkdir()
    with pytest.raises(OSError):
        model_bench.read_sampling(parts, record)
    for folder in parts:
        (folder / "sampling.raw").write_text("Title: case\nNo. Points: 3\n")
    with pytest.raises(ValueError):
        model_bench.read_sampling(parts, record)


# decks of the model bench

DECK_PARAMETERS = {
    "model_core": model_bench.core_parameters(),
    "model_sampling": model_bench.sampling_parameters(model_bench.CHECK_RECORD),
    "model_noise": model_bench.noise_parameters(0.5471),
}


@pytest.mark.parametrize("name", sorted(DECK_PARAMETERS))
def test_the_bench_sets_each_deck_value_once(name, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    line = DECK_PARAMETERS[name]
    names = [pair.split("=")[0] for pair in line.split()[1:]]
    own = Path(f"bench/{name}.sp").read_text().splitlines()
    defined = {found for text in own if text.startswith((".param", ".csparam"))
               for found in re.findall(r"(\w+)\s*=", text)}
    assert not defined & set(names)

    deck = (model_bench.compose(name, tmp_path, line) / "run.sp").read_text().splitlines()
    assert deck[0] == own[0] and not deck[0].startswith("*")
    assert line in deck
    body = "\n".join(own[1:])
    for parameter in names:
        assert re.search(rf"\b{parameter}\b", body), parameter


def test_the_sampling_deck_tightens_its_tolerance_before_the_run():
    control = Path("bench/model_sampling.sp").read_text().split(".control", 1)[1].splitlines()
    tran = next(index for index, line in enumerate(control) if line.startswith("tran "))
    tolerances = [float(found) for line in control[:tran]
                  for found in re.findall(r"^option\b.*\breltol=(\S+)", line)]
    assert tolerances and tolerances[-1] <= 1e-6


def test_parameter_lines_carry_the_bench_values():
    assert model_bench.core_parameters() == ".param tcycle=8.33333333e-09 ta=2e-09 tup=2.31666667e-08 frames=17"
    assert model_bench.noise_parameters(0.54712) == ".param vtop=0.5471 vhold=0.2"
    assert model_bench.CODE_LOW_READ == pytest.approx(23.0667e-9, abs=1e-13)
    assert model_bench.CODE_HIGH_READ == pytest.approx(26.8e-9, abs=1e-13)

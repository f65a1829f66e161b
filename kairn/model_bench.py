import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kairn import convert, measure, model, ngspice, rawfile

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kairn.toml"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_1")

# core deck timing
CYCLE = 1e-9 / 0.12
FRAME = 3 * CYCLE
START = 2e-9
CODE_UP = START + 2 * CYCLE + 4.5e-9
CODE_LOW_READ = CODE_UP - 0.1e-9
CODE_HIGH_READ = START + FRAME - 0.2e-9
OFFSET_FRAMES = 17
# a bracket wider than this at the pins is refined by a second sweep about its middle
FINE_BRACKET = 1.5e-3

# sampling deck timing, three start-up conversions before the record
SAMPLING_PERIOD = 100e-9
SAMPLING_TRACK = 25e-9
SAMPLING_HOLD_READ = 90e-9
SAMPLING_START = 3
SAMPLING_SAMPLES = 32
# each record runs as two parts side by side, each from its own power-up and start-up conversions,
# to halve a corner's run time; a part's source runs ahead by the samples before it
SAMPLING_PARTS = 2

# the comparator's cross-coupled pmos conduct once the integrating nodes pass this level; the noise
# deck holds them midway to it
INTEGRATION_END = 0.4
INTEGRATION_HOLD = INTEGRATION_END / 2


@dataclass(frozen=True)
class Record:
    """A coherent sine record of the sampling deck."""
    name: str
    cycles: int
    dbfs: float

    @property
    def frequency(self):
        return self.cycles / (SAMPLING_SAMPLES * SAMPLING_PERIOD)

    @property
    def amplitude(self):
        return measure.FULL_SCALE * 10 ** (self.dbfs / 20)


# the distortion is fitted on the first record and judged on the second
FIT_RECORD = Record("fit", 15, -0.5)
CHECK_RECORD = Record("check", 5, -6.0)


def parameters(**values):
    """A .param line that sets the deck's values."""
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def core_parameters():
    return parameters(tcycle=CYCLE, ta=START, tup=CODE_UP, frames=OFFSET_FRAMES)


def sampling_parameters(record, part=0):
    samples = SAMPLING_SAMPLES // SAMPLING_PARTS
    ahead = part * samples * SAMPLING_PERIOD
    return parameters(frequency=record.frequency, amplitude=record.amplitude,
                      phase=(360 * record.frequency * ahead) % 360, tsample=SAMPLING_PERIOD,
                      ttrack=SAMPLING_TRACK, conversions=SAMPLING_START + samples)


def noise_parameters(vtop):
    return parameters(vtop=round(vtop, 4), vhold=INTEGRATION_HOLD)


def compose(name, directory, extra="", folder_name=None, replace=None, cells=None):
    """A runnable deck: the bench deck's title, the corner's header, the extracted cells (or the
    netlists given as cells) and the kit cells, then the bench deck with its relative includes made
    absolute and any line replaced."""
    lines = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda found: f".include {ROOT / found.group(1)}", line)
            for line in lines[1:]]
    for old, new in (replace or {}).items():
        if old not in body:
            raise RuntimeError(f"{name}: no line {old!r} to replace")
        body[body.index(old)] = new
    deck = [lines[0],
            f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
            *(f".include {Path(path).resolve()}" for path in cells or [os.environ["SIGNOFF_NETLIST"]]),
            f".include {directory / 'kit_cells.spice'}",
            extra] + body
    folder = directory / (folder_name or name)
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    return folder


def top_common_mode(table, vref, vcm):
    """Top plates' common mode at the trial of code 128 on a zero input, from the extraction alone."""
    converter = model.Converter(table, vref, vcm, 27.0)
    topp, topn = converter.plates(vcm, vcm, 128)
    return float(vref + (topp + topn) / 2)


def offset_limit():
    """The comparator_offset row's limit at the pins, in volts, from the project's configuration."""
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    limits = [row["max"] for row in rows if row["name"] == "comparator_offset"]
    if len(limits) != 1:
        raise RuntimeError(f"{CONFIG}: no single comparator_offset row")
    return limits[0] * 1e-3


def read_core(folder, table, vref, vdd):
    """Whole capacitance of each plate from the code 0 to 255 step, and the comparator's offset at
    its pins from the frames whose decisions flip, with the band that brackets it."""
    waves = rawfile.read(folder / "core.raw")
    time = waves["time"]
    topp, topn = waves["v(xcore.topp)"], waves["v(xcore.topn)"]

    # code 0 to 255 moves every cell but the termination unit
    step = {side: np.interp(CODE_HIGH_READ, time, wave) - np.interp(CODE_LOW_READ, time, wave)
            for side, wave in (("topp", topp), ("topn", topn))}
    driven = slice(0, model.CELLS - 1)
    totals = {
        "topp": (vref * table.weights("topp")[driven].sum() + table.between * step["topn"]) / step["topp"],
        "topn": (-vref * table.weights("topn")[driven].sum() + table.between * step["topp"]) / step["topn"],
    }

    # one decision a frame on a rising input; cmp high keeps the bit
    edges = convert.crossings(time, waves["v(xcore.cmp_clk_buf)"], vdd / 2, rising=True)
    if len(edges) != OFFSET_FRAMES:
        raise RuntimeError(f"core: {len(edges)} comparator edges for {OFFSET_FRAMES} frames")
    pins = np.interp(edges - 20e-12, time, topn - topp)
    inputs = np.interp(edges, time, waves["v(inpsrc)"] - waves["v(innsrc)"])
    reads = START + (np.arange(OFFSET_FRAMES) + 2) * FRAME + 1e-9
    kept = np.interp(reads, time, waves["v(cmp)"]) > vdd / 2
    return step, totals, pins, kept, inputs


def offset_from_sweep(pins, kept, inputs):
    """Offset at the pins, the width of the bracket around it, and the bracket's middle input.

    The comparator remembers its last decision by a fraction of a millivolt, so the decisions may
    change more than once near the flip; the offset is the middle of the band where they do."""
    pattern = "".join("1" if value else "0" for value in kept)
    if kept[0] or not kept[-1]:
        raise RuntimeError(f"core: decisions {pattern} do not flip inside the input sweep")
    lowest_kept = int(np.nonzero(kept)[0].min())
    highest_dropped = int(np.nonzero(~kept)[0].max())
    first, last = min(lowest_kept, highest_dropped), max(lowest_kept, highest_dropped)
    if last - first > 4:
        raise RuntimeError(f"core: decisions {pattern} change too often to bracket an offset")
    offset = 0.5 * (pins[first] + pins[last])
    return offset, abs(pins[last] - pins[first]), 0.5 * (inputs[first] + inputs[last])


def read_sampling(folders, record):
    """Input and slope at each track edge of the record, and the held top-plate difference, from
    the runs of its parts in order."""
    if len(folders) != SAMPLING_PARTS:
        raise RuntimeError(f"sampling {record.name}: {len(folders)} runs for {SAMPLING_PARTS} parts")
    samples = SAMPLING_SAMPLES // SAMPLING_PARTS
    starts = (SAMPLING_START + np.arange(samples)) * SAMPLING_PERIOD
    edges, held = [], []
    for part, folder in enumerate(folders):
        waves = rawfile.read(folder / "sampling.raw")
        time = waves["time"]
        if time[-1] < starts[-1] + SAMPLING_HOLD_READ:
            raise RuntimeError(f"sampling {record.name}: part {part} ends at {time[-1] * 1e9:.1f} ns, "
                               f"before its last held sample")
        difference = waves["v(xcore.topp)"] - waves["v(xcore.topn)"]
        held.append(np.interp(starts + SAMPLING_HOLD_READ, time, difference))
        edges.append(starts + SAMPLING_TRACK + part * samples * SAMPLING_PERIOD)
    angle = 2 * math.pi * record.frequency * np.concatenate(edges)
    x = record.amplitude * np.sin(angle)
    slope = record.amplitude * 2 * math.pi * record.frequency * np.cos(angle)
    return x, slope, np.concatenate(held)


def sampling_agreement(fit, check):
    """Distortion fitted on the fit record alone, and each record's SFDR as simulated and as the
    fitted model gives it from that record's input; each record is (x, slope, held)."""
    distortion = model.fit_distortion(*fit)
    figures = {}
    for name, (x, slope, held) in (("fit", fit), ("check", check)):
        figures[name] = (measure.sfdr_db(held), measure.sfdr_db(distortion.held(x, slope)))
    return distortion, figures


def read_noise(folder):
    """Input-referred density against frequency, and the integration time of the free copy."""
    log = (folder / "run.log").read_text()
    currents = [float(value) for value in re.findall(r"^i\(vx[ab]\) = (\S+)", log, re.M)]
    if len(currents) != 2 or min(abs(value) for value in currents) < 1e-6:
        raise RuntimeError("noise: the integrating nodes draw no current; the hold sources missed the cell")
    table = np.loadtxt(folder / "noise.txt", ndmin=2)
    if table.shape[0] < 20 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise RuntimeError("noise: unreadable noise.txt")
    waves = rawfile.read(folder / "integration.raw")
    time = waves["time"]
    vdd = float(np.max(waves["v(clkfree)"]))
    clock = convert.crossings(time, waves["v(clkfree)"], vdd / 2, rising=True)
    common = 0.5 * (waves["v(xfree.xa)"] + waves["v(xfree.xb)"])
    end = convert.crossings(time, common, INTEGRATION_END, rising=True)
    if len(clock) != 1 or len(end) < 1 or end[0] <= clock[0]:
        raise RuntimeError("noise: no integration interval in the free copy")
    return table[:, 0], table[:, 1], end[0] - clock[0]


def write_curves(path, corner, time, codes, dnl, inl):
    """The datasheet's curves: code-density DNL and INL, and the sine's spectrum in dBFS."""
    power = measure.spectrum(codes)
    rate = 1 / (time[1] - time[0])
    frequency = np.fft.rfftfreq(len(codes), 1 / rate)

    # a full-scale sine spans the 256 codes, an amplitude of 128 codes; the dc bin is left out
    # because the spectrum removes the mean
    full_scale = (128 * len(codes) / 2) ** 2

    # a noiseless record can leave a bin exactly empty; it is floored at -200 dBFS to keep the
    # file valid JSON
    dbfs = 10 * np.log10(np.maximum(power[1:], full_scale * 1e-20) / full_scale)
    curves = {
        "corner": corner,
        "enob_bits": round(measure.enob_bits(codes), 4),
        "sfdr_db": round(measure.sfdr_db(codes), 2),
        "rate_mhz": rate / 1e6,
        "dnl": {"code": list(range(len(dnl))), "lsb": [round(float(value), 5) for value in dnl]},
        "inl": {"code": list(range(len(inl))), "lsb": [round(float(value), 5) for value in inl]},
        "spectrum": {"frequency_mhz": [round(float(value) / 1e6, 6) for value in frequency[1:]],
                     "power_dbfs": [round(float(value), 2) for value in dbfs]},
    }
    path.write_text(json.dumps(curves, allow_nan=False) + "\n")


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    extracted = model.read_table(os.environ["SIGNOFF_NETLIST"])
    vtop = top_common_mode(extracted, vref, vcm)
    convert.kit_subcircuits(KIT_CELLS, directory / "kit_cells.spice")
    core = compose("model_core", directory, core_parameters())
    records = {record.name: [compose("model_sampling", directory, sampling_parameters(record, part),
                                     f"model_sampling_{record.name}_{part}")
                             for part in range(SAMPLING_PARTS)]
               for record in (FIT_RECORD, CHECK_RECORD)}
    noise_folder = compose("model_noise", directory, noise_parameters(vtop))

    # the parts of the two records run beside the core deck, its centred rerun and the noise deck,
    # which follow one another
    sampling = ngspice.start([folder for parts in records.values() for folder in parts], "run.sp", "run.log")
    try:
        ngspice.run_side_by_side([core], "run.sp", "run.log")
        step, totals, pins, kept, inputs = read_core(core, extracted, vref, vdd)
        offset, bracket, middle = offset_from_sweep(pins, kept, inputs)
        centre = 0.0
        if bracket > FINE_BRACKET:
            # the flip fell between coarse frames: once more about the middle of that bracket
            centre = middle
            again = compose("model_core", directory, core_parameters(), "model_core_centred",
                            {".param inputcentre=0": f".param inputcentre={centre:.6e}"})
            ngspice.run_side_by_side([again], "run.sp", "run.log")
            _, _, pins, kept, inputs = read_core(again, extracted, vref, vdd)
            offset, bracket, _ = offset_from_sweep(pins, kept, inputs)
        ngspice.run_side_by_side([noise_folder], "run.sp", "run.log")
    except BaseException:
        ngspice.stop(sampling)
        raise
    ngspice.finish(sampling, "run.log")
    pattern = "".join("1" if value else "0" for value in kept)
    table = extracted.with_totals(totals)
    fit = read_sampling(records["fit"], FIT_RECORD)
    check = read_sampling(records["check"], CHECK_RECORD)
    distortion, sampling = sampling_agreement(fit, check)
    frequency, density, integration = read_noise(noise_folder)
    noise = model.comparator_noise_rms(frequency, density, integration)
    converter = model.Converter(table, vref, vcm, temperature, offset, noise, True, distortion)
    alpha = converter.alpha()

    print(f"top_common_mode_v = {vtop:.4f}")
    for side in model.SIDES:
        print(f"{side}_step_v = {step[side]:.5f}")
        print(f"{side}_total_ff = {table.total(side):.3f}")
        print(f"{side}_extracted_ff = {extracted.total(side):.3f}")
        print(f"{side}_alpha = {table.alpha(side):.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"offset_bracket_mv = {bracket * 1e3:.4f}")
    print(f"offset_sweep_centre_mv = {centre * 1e3:.4f}")
    print(f"offset decisions: {pattern}")
    print(f"integration_ns = {integration * 1e9:.4f}")
    print(f"comparator_noise_estimate_mv = {noise * 1e3:.4f}")
    print("distortion static terms: " + " ".join(f"{value:.5e}" for value in distortion.static))
    print("distortion slope terms: " + " ".join(f"{value:.5e}" for value in distortion.slope))

    # sampling network alone; the row judges the model on the record it was not fitted to
    for record in (FIT_RECORD, CHECK_RECORD):
        simulated, predicted = sampling[record.name]
        print(f"sampling_{record.name}_sfdr_db = {simulated:.2f}")
        print(f"sampling_{record.name}_sfdr_model_db = {predicted:.2f}")
    simulated, predicted = sampling["fit"]
    print(f"sampling_fit_sfdr_difference_db = {abs(predicted - simulated):.2f}")
    simulated, predicted = sampling["check"]
    print(f"sampling_sfdr_difference_db = {abs(predicted - simulated):.2f}")

    # aperture delay is a pure delay of a sine, and incomplete dac settling is bounded by its own
    # row at 0.1 LSB; neither enters the model
    print("left out: aperture delay (row aperture_delay), dac settling (row dac_settling)")
    time, vin, vin_slope = model.sine()
    codes = converter.convert(vin, vin_slope, np.random.default_rng(1))
    print(f"enob_bits = {measure.enob_bits(codes):.4f}")
    print(f"sfdr_db = {measure.sfdr_db(codes):.2f}")

    dnl, inl = converter.linearity()
    print(f"dnl_lsb = {np.abs(dnl).max():.4f}")
    print(f"inl_lsb = {np.abs(inl).max():.4f}")
    print(f"dnl_code = {int(np.abs(dnl).argmax())}")
    print(f"inl_code = {int(np.abs(inl).argmax())}")
    write_curves(directory / "curves.json", os.environ["SIGNOFF_CORNER"], time, codes, dnl, inl)

    # offset at the row's limit, either sign
    shifted = []
    limit = offset_limit()
    for sign in (1, -1):
        moved = model.Converter(table, vref, vcm, temperature, sign * limit, noise, True, distortion)
        shifted.append(measure.enob_bits(moved.convert(vin, vin_slope, np.random.default_rng(1))))
    print(f"enob_offset_plus_bits = {shifted[0]:.4f}")
    print(f"enob_offset_minus_bits = {shifted[1]:.4f}")
    print(f"enob_offset_bits = {min(shifted):.4f}")

    # error breakdown, input-referred rms; the weight error is the inl over the sine's codes
    ideal_codes = np.array([measure.ideal_code(value) for value in vin])
    terms = {
        "quantization": measure.LSB / math.sqrt(12),
        "ktc": model.ktc_rms(table, temperature, alpha),
        "comparator_noise_estimate": noise / alpha,
        "weight": math.sqrt(np.mean((inl[ideal_codes] * measure.LSB) ** 2)),
        "distortion": float(np.sqrt(np.mean(distortion.error(vin, vin_slope) ** 2))),
    }
    for name, value in terms.items():
        print(f"error_{name}_mv = {value * 1e3:.4f}")
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    amplitude = measure.FULL_SCALE * 10 ** (-0.5 / 20)
    print(f"sine_rms_mv = {amplitude / math.sqrt(2) * 1e3:.3f}")
    print(f"budget_enob_bits = {(20 * math.log10(amplitude / math.sqrt(2) / total) - 1.76) / 6.02:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kairn import liberty, measure, model, ngspice, rawfile

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = KIT / "libs.ref/sky130_fd_sc_hd/lib"

PERIOD = 1e-9 / 0.12
CONVERSION = 12 * PERIOD
SINE_CYCLES = 3
SINE_SAMPLES = 16
SINE_AMPLITUDE = 0.827
DC_INPUTS = (0.88, -0.88)
AFTER_DROP = (-0.45, 0.6)
RAMP = 50e-9
RELEASE_EDGES = 2
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
SAVED = ("v(inp_source) v(inn_source) v(xcore.xdac.topgate) v(xcore.topp) v(xcore.topn) "
         "v(xcore.cmp_clk_buf) i(vdda) i(vrefs) v(vref_source) v(vdd)")
LOGIC_OUTPUTS = ["track", "cmp_clk"] + [f"ctl{bit}" for bit in range(8, -1, -1)]


def logic_delays(process, vdd, temperature):
    """Clock-to-output delays of the logic's outputs, from the nearest Liberty corner no faster.

    Among the libraries of the same process at the highest supply not above vdd, the slowest
    result is taken, so the temperature can only err to the slow side."""
    candidates = []
    for path in LIBERTY.glob(f"sky130_fd_sc_hd__{process}_*.lib"):
        found = re.fullmatch(rf"sky130_fd_sc_hd__{process}_(n?)(\d+)C_(\d)v(\d+)\.lib", path.name)
        if found:
            volts = float(f"{found.group(3)}.{found.group(4)}")
            if volts <= vdd + 1e-9:
                candidates.append((volts, path))
    if not candidates:
        raise RuntimeError(f"no {process} Liberty at or below {vdd} V")
    top = max(volts for volts, _ in candidates)
    libraries = sorted(path for volts, path in candidates if volts == top)
    slew, load = 0.1, 0.005
    delays = {}
    for path in libraries:
        clock_to_q = liberty.arc_delay_ns(path, "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", slew, load)
        clock_gate = liberty.arc_delay_ns(path, "sky130_fd_sc_hd__dlclkp_1", "GCLK", "CLK", slew, load)
        inverter = liberty.arc_delay_ns(path, "sky130_fd_sc_hd__inv_1", "Y", "A", slew, load)
        and_gate = liberty.arc_delay_ns(path, "sky130_fd_sc_hd__and2_1", "X", "A", slew, load)
        found = {
            # track is decoded from the counter and run through one gate
            "track": clock_to_q + and_gate,
            # the ctl register sits behind its clock gate, and t3 takes one gate more
            "ctl": clock_gate + clock_to_q,
            "ctl8": clock_gate + clock_to_q + and_gate,
            "cmp_clk": inverter + and_gate,
        }
        for key, value in found.items():
            delays[key] = max(delays.get(key, 0.0), value)
    return delays, [path.name for path in libraries]


def kit_subcircuits(names, destination):
    text = CELLS.read_text()
    out = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if found is None:
            raise RuntimeError(f"{name} not in {CELLS}")
        out.append(found.group(0))
    destination.write_text("\n\n".join(out) + "\n")


class Schedule:
    """Clock edges, enable, and the differential input of the conversions of one segment.

    The bench's conversions run as three segments in three ngspice processes, each from its own
    power-up: the first eight sine conversions, the last eight, and the dc inputs with the enable
    drop and the conversions after it. A segment's local time plus its shift is the time that the
    same conversion would have in one long run, so the sine keeps its phase across the split."""

    def __init__(self, first, sines, tail):
        # supplies ramp over RAMP, enable is released 52 ns after that and conversions start on the
        # second clock edge after the release, where the synchroniser's run rises
        self.release = RAMP + 52e-9
        self.first_start = self.edge_after(self.release, RELEASE_EDGES)
        self.shift = first * CONVERSION
        self.conversions = []
        start = self.first_start
        for index in sines:
            self.conversions.append(("sine", start, index))
            start += CONVERSION
        self.drop = None
        if tail:
            for value in DC_INPUTS:
                self.conversions.append(("dc", start, value))
                start += CONVERSION
            self.conversions.append(("dropped", start, 0.3))
            self.drop = start + 6.3 * PERIOD
            self.restore = self.drop + 5.55 * PERIOD
            start = self.edge_after(self.restore, RELEASE_EDGES)
            for value in AFTER_DROP:
                self.conversions.append(("dc", start, value))
                start += CONVERSION
        self.stop = start + PERIOD

    @staticmethod
    def edge_after(time, count):
        return (math.floor(time / PERIOD) + count) * PERIOD

    @staticmethod
    def sampling_edge(start):
        return start + 3 * PERIOD

    def sine(self, time):
        """The input at local time: the sine of one long run, whose first sample is sine index 0."""
        first = self.sampling_edge(self.first_start)
        frequency = SINE_CYCLES / (SINE_SAMPLES * CONVERSION)
        return SINE_AMPLITUDE * math.cos(2 * math.pi * frequency * (time + self.shift - first))

    def differential(self):
        """PWL points of the differential input; each change starts 10 ns after a sampling edge."""
        points = []
        step = 0.25e-9
        time = 0.0
        for kind, start, value in self.conversions:
            end = self.sampling_edge(start) + 10e-9
            while time < end:
                points.append((time, self.sine(time) if kind == "sine" else value))
                time += step
        last = self.conversions[-1][2]
        points.append((self.stop, self.sine(self.stop) if self.conversions[-1][0] == "sine" else last))
        return points


# name, index of the first conversion in one long run, sine conversions, whether the dc inputs
# and the enable drop follow
SEGMENTS = (("a", 0, range(0, 8), False), ("b", 8, range(8, SINE_SAMPLES), False),
            ("c", SINE_SAMPLES, range(0), True))


def write_deck(directory, schedule, delays, corner):
    vdd = corner["vdd"]
    vcm = corner["vcm"]
    vref = corner["vref"]
    differential = schedule.differential()
    positive = " ".join(f"{t:.4e} {vcm + v / 2:.6f}" for t, v in differential)
    negative = " ".join(f"{t:.4e} {vcm - v / 2:.6f}" for t, v in differential)
    enable = f"0 0 {schedule.release:.4e} 0 {schedule.release + 0.1e-9:.4e} {vdd}"
    if schedule.drop is not None:
        enable += (f" {schedule.drop:.4e} {vdd} {schedule.drop + 0.1e-9:.4e} 0 "
                   f"{schedule.restore:.4e} 0 {schedule.restore + 0.1e-9:.4e} {vdd}")
    buffers = []
    for name in LOGIC_OUTPUTS:
        # ctl0 to ctl7 share the register's delay; ctl8 has its own
        key = name if name in delays else "ctl"
        buffers.append(f"adly_{name} d_{name} dd_{name} delay_{key}")
        buffers.append(f"abr_{name} [dd_{name}] [a_{name}] to_analog")
        buffers.append(f"xbuf_{name} a_{name} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2")
    models = "\n".join(
        f".model delay_{key} d_buffer rise_delay={value * 1e-9:.4e} fall_delay={value * 1e-9:.4e}"
        for key, value in delays.items())
    ctl = " ".join(f"ctl{bit}" for bit in range(9))
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    code_bits = " ".join(f"d_code{bit}" for bit in range(7, -1, -1))
    deck = f"""kairn whole-circuit conversion
.include {Path(os.environ['SIGNOFF_HEADER']).resolve()}
.include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}
.include {ROOT}/spice/kairn_core.spice
.include {directory.parent / 'kit_cells.spice'}

* supplies, analog measured apart from the logic cells
vdda vdd 0 pwl(0 0 {RAMP:.4e} {vdd})
vddl vddl 0 pwl(0 0 {RAMP:.4e} {vdd})
vrefs vref_source 0 pwl(0 0 {RAMP:.4e} {vref})
xrref vref_source vref sky130_fd_pr__res_generic_po w=1 l=0.98

* input through the source resistors
vinp inp_source 0 pwl({positive})
vinn inn_source 0 pwl({negative})
xrinp inp_source vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.13
xrinn inn_source vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.13

* clock and enable through kit buffers
vclk clock_source 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
xbclk clock_source 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
ven enable_source 0 pwl({enable})
xben enable_source 0 0 vddl vddl enable sky130_fd_sc_hd__buf_2

* logic rtl, outputs delayed by the liberty corner into kit buffers
aclk [clk enable cmp_logic] [d_clk d_enable d_cmp] to_digital
asar [d_clk d_enable d_cmp] [{outputs} d_valid {code_bits}] sar
.model sar d_cosim simulation="ivlng" sim_args=["{directory.parent / 'kairn_sar_cosim'}"] delay=1e-12
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
{models}
{chr(10).join(buffers)}

* the logic's input buffer on cmp
xbuf_cmp cmp 0 0 vddl vddl cmp_logic sky130_fd_sc_hd__buf_2

xcore vinp vinn track cmp_clk {ctl} cmp vref vdd 0 kairn_core

.save {SAVED}
* reltol 1e-3 here against the project's 1e-4: at tt every code and the top-plate difference
* before every comparator edge agreed with 1e-4 (design notes, Bench run time on the extracted core)
.options method=gear reltol=1e-3
.tran 0.1n {schedule.stop:.4e}
.control
set num_threads=1
set filetype=binary
run
write convert.raw {SAVED}
.endc
.end
"""
    (directory / "convert.sp").write_text(deck)


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def segment_results(directory, schedule, vdd, vref):
    """Sampling instants, codes, and the per-conversion figures of one segment, in local time."""
    waves = rawfile.read(directory / "convert.raw")
    time = waves["time"]
    topgate = waves["v(xcore.xdac.topgate)"]
    instants = crossings(time, topgate, vdd / 2, rising=False)
    instants = instants[instants > schedule.first_start]
    expected = [schedule.sampling_edge(start) for _, start, _ in schedule.conversions]
    if len(instants) != len(expected):
        raise RuntimeError(f"{directory.name}: {len(instants)} sampling instants for {len(expected)} conversions")
    for instant, edge in zip(instants, expected):
        if not 0 < instant - edge < 3e-9:
            raise RuntimeError(f"{directory.name}: sampling at {instant * 1e9:.3f} ns, edge at {edge * 1e9:.3f} ns")

    records = measure.read_codes(directory / "codes.txt")
    judged = [index for index, (kind, _, _) in enumerate(schedule.conversions) if kind != "dropped"]
    if len(records) != len(judged):
        raise RuntimeError(f"{directory.name}: {len(records)} codes for {len(judged)} judged conversions")
    for index, (time_ns, _) in zip(judged, records):
        latency = time_ns * 1e-9 - instants[index]
        if not 9 * PERIOD < latency < 10 * PERIOD:
            raise RuntimeError(f"{directory.name}: code at {time_ns} ns is {latency * 1e9:.2f} ns after its sample")

    # analog energy over the sine conversions, supply and reference sources
    sines = [index for index in judged if schedule.conversions[index][0] == "sine"]
    energy, duration = 0.0, 0.0
    if sines:
        begin = schedule.first_start
        end = begin + len(sines) * CONVERSION
        window = (time >= begin) & (time <= end)
        power = -(waves["v(vdd)"] * waves["i(vdda)"] + waves["v(vref_source)"] * waves["i(vrefs)"])
        energy = np.trapezoid(power[window], time[window])
        duration = time[window][-1] - time[window][0]

    # top-plate step at the first trial (alpha) and movement in the last 0.5 ns before the
    # comparator edge of cycle 4
    top = waves["v(xcore.topp)"] - waves["v(xcore.topn)"]
    comparator_edges = crossings(time, waves["v(xcore.cmp_clk_buf)"], vdd / 2, rising=True)
    movements, alphas = [], []
    for index in sines:
        start = schedule.conversions[index][1]
        edges = comparator_edges[(comparator_edges > start + 3 * PERIOD)
                                 & (comparator_edges < start + 5 * PERIOD)]
        if len(edges) != 2:
            raise RuntimeError(f"{directory.name}: {len(edges)} comparator edges in cycles 3 and 4")
        before, after = np.interp(edges, time, top)
        alphas.append(abs(after - before) / (64 * 2 * vref / 256))
        movements.append(abs(np.interp(edges[1], time, top) - np.interp(edges[1] - 0.5e-9, time, top)))

    conversions = []
    for index, (_, code) in zip(judged, records):
        kind, _, value = schedule.conversions[index]
        conversions.append((kind, value, instants[index] + schedule.shift, code))
    # the segment's waveform from its first conversion on, in the time of one long run
    keep = time >= schedule.first_start - 5e-9
    differential = waves["v(inp_source)"] - waves["v(inn_source)"]
    return {
        "conversions": conversions,
        "time": time[keep] + schedule.shift,
        "differential": differential[keep],
        "energy": energy,
        "duration": duration,
        "alphas": alphas,
        "movements": movements,
    }


def analyse(directory, segments, corner):
    vdd, vref = corner["vdd"], corner["vref"]
    parts = [segment_results(directory / name, schedule, vdd, vref) for name, schedule in segments]
    conversions = [item for part in parts for item in part["conversions"]]

    # one input waveform for the fit: each segment up to where the next one's conversions begin
    times, signals = [], []
    for number, part in enumerate(parts):
        time, signal = part["time"], part["differential"]
        if number + 1 < len(parts):
            mask = time < parts[number + 1]["time"][0]
            time, signal = time[mask], signal[mask]
        times.append(time)
        signals.append(signal)
    time = np.concatenate(times)
    differential = np.concatenate(signals)
    if np.any(np.diff(time) <= 0):
        raise RuntimeError("the segments' waveforms do not join in time")

    # the charge is set before the switch gate's crossing, by the top-plate switch's R times C_top
    sine = [item for item in conversions if item[0] == "sine"]
    if len(sine) != SINE_SAMPLES:
        raise RuntimeError(f"{len(sine)} sine conversions for {SINE_SAMPLES}")
    instants = np.array([item[2] for item in conversions])
    delay, offset = measure.aperture_fit([item[3] for item in sine], [item[2] for item in sine], time, differential)
    inputs = np.interp(instants - delay, time, differential)
    codes = [item[3] for item in conversions]

    lines = [f"{(instant - delay) * 1e9:.4f} {value:.6f} {code}"
             for instant, value, code in zip(instants, inputs, codes)]
    (directory / "samples.txt").write_text("\n".join(lines) + "\n")

    errors = measure.code_errors_lsb(codes, inputs)
    dc_codes = [item[3] for item in conversions if item[0] == "dc" and item[1] in DC_INPUTS]
    full_scale_error = max(abs(dc_codes[0] - 253), abs(dc_codes[1] - 2))
    analog_power = sum(part["energy"] for part in parts) / sum(part["duration"] for part in parts)
    alpha = float(np.median([value for part in parts for value in part["alphas"]]))
    settle = max(value for part in parts for value in part["movements"]) / (alpha * measure.LSB)

    print(f"conversions = {len(codes)}")
    print("codes = " + " ".join(str(code) for code in codes))
    print(f"aperture_delay_ns = {delay * 1e9:.4f}")
    print(f"code_error_lsb = {np.abs(errors).max():.4f}")
    print(f"full_scale_high_code = {dc_codes[0]}")
    print(f"full_scale_low_code = {dc_codes[1]}")
    print(f"full_scale_code_error = {full_scale_error}")
    print(f"offset_lsb = {np.mean(np.asarray(codes) - ((np.asarray(inputs) + 0.9) / measure.LSB - 0.5)):.4f}")
    print(f"analog_power_uw = {analog_power * 1e6:.3f}")
    print(f"alpha = {alpha:.4f}")
    print(f"dac_settle_lsb = {settle:.3e}")

    # the model on the same inputs: this run's extracted weights, each plate's whole capacitance set
    # by this run's alpha, and the offset fitted above; noise and sampling distortion off
    extracted = model.read_table(os.environ["SIGNOFF_NETLIST"])
    table = extracted.with_totals({side: extracted.weights(side).sum() / alpha for side in model.SIDES})
    pins = -offset * measure.LSB * alpha
    converter = model.Converter(table, vref, corner["vcm"], corner["temperature"], pins, 0.0, False)
    modelled = converter.convert(inputs)
    difference = np.abs(modelled - np.asarray(codes))
    print("model_codes = " + " ".join(str(code) for code in modelled))
    print(f"model_offset_mv = {pins * 1e3:.4f}")
    print(f"model_difference_lsb = {difference.max()}")

    # distance of each differing input from the model's transition toward the transistors' code
    differing, largest = measure.transition_distances_lsb(converter.convert, inputs, codes, modelled)
    for index, code, model_code, distance in differing:
        print(f"model differs at conversion {index}: transistors {code}, model {model_code}, "
              f"input {distance:.4f} LSB from the model's transition")
    print(f"model_differing_codes = {len(differing)}")
    print(f"model_transition_lsb = {largest:.4f}" + ("" if differing else " (no code differs)"))


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
    }
    delays, libraries = logic_delays(os.environ["SIGNOFF_PROCESS"], corner["vdd"], corner["temperature"])
    print("liberty: " + ", ".join(libraries))
    print("logic delays ns: " + ", ".join(f"{key} {value:.3f}" for key, value in delays.items()))
    subprocess.run(["iverilog", "-g2012", "-s", "kairn_sar_cosim", "-o", str(directory / "kairn_sar_cosim"),
                    str(ROOT / "rtl/kairn_sar.sv"), str(ROOT / "rtl/kairn_clock_gate.sv"),
                    str(ROOT / "bench/kairn_sar_cosim.sv")],
                   check=True)
    segments = [(name, Schedule(first, sines, tail)) for name, first, sines, tail in SEGMENTS]
    kit_subcircuits(KIT_CELLS, directory / "kit_cells.spice")
    # each segment in a folder of its own, since the co-simulated logic writes codes.txt where it
    # runs; the kit cells and the logic's image are shared from the bench's folder
    for name, schedule in segments:
        folder = directory / name
        folder.mkdir(exist_ok=True)
        write_deck(folder, schedule, delays, corner)
    # one single-threaded ngspice process a segment, side by side
    ngspice.run_side_by_side([directory / name for name, _ in segments], "convert.sp", "convert.log")
    analyse(directory, segments, corner)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        sys.exit(1)

# KAIRN

KAIRN is an 8-bit, 10 MS/s differential successive-approximation ADC hard macro in SKY130, built
as the per-column read-out of an analog in-memory-compute tile where many converters sit side by
side. The input is sampled on the bottom plates of a capacitive DAC whose cells are pairs of
metal strips driven by opposite bits (the unit-length layout of "Small-Area SAR ADCs With a
Compact Unit-Length DAC Layout", Section II), so each weight is set by a difference of strip
lengths. A bootstrapped NMOS switch samples each side, a PMOS-input StrongARM latch with a NOR
SR latch compares the top plates once per bit, and a synchronous SystemVerilog controller at
120 MHz runs twelve cycles a conversion.

```
 vinp ─Rs─[bootstrap P]─ d0..d9 ─┐                         ┌─ topn ─ inp ┐
                                 ├─ kairn_cdac ─ topp/topn ┤              [comparator + NOR SR] ─ cmp ─┐
 vinn ─Rs─[bootstrap N]─ db0..db9┘  drivers, strips,       └─ topp ─ inn ┘                             │
                                    top switches to vref                                               ▼
              track ──────────────────────► ctl[8:0] ◄──── kairn_sar (SystemVerilog) ◄── clk, enable
                                                            cmp_clk ──► comparator     ──► code[7:0], valid
```

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, ±0.9 V full scale around 0.9 V |
| vref | in | 0.9 V reference |
| clk | in | 120 MHz clock |
| enable | in | low resets the converter with the switches tracking off and the DAC at mid-scale |
| code[7:0] | out | conversion result, 255 for the most positive input |
| valid | out | high for one clock cycle when a new code is loaded |
| vdd, vss | supply | 1.71 to 1.89 V |

## Results

The specification's table as `signoff run signoff/kairn.toml` printed it in the `.ci/run` of
commit f6e6e41 on a clean clone with HOME unset (2026-12-26, 1604 s on 8 cores, of which 934 s in
the spec check and 655 s in the five planted faults). Every row that runs on transistors was
simulated on the extraction of the three drawn blocks, with the kit cells from the kit's layout,
and the model's rows take their parameters from the model bench's decks of the same extraction at
the same corner. The flow's rows come from the flow bench's own run of the stock OpenROAD flow in
the same check. Every row was met, and the goal on total power read 233.08 µW against 300 µW
(75.17 µW analog and 157.91 µW of routed logic), within the 240 µW that the design aims for. All
four configurations ended with SIGNOFF PASS, and the five planted faults were caught. The model
differs from the transistors by one code on two or three of the 20 conversions at each corner,
and every such input lies within 0.41 LSB of the model's transition toward the transistors' code
(convert.model_transition_lsb, 0.21, 0.10, 0.13 and 0.41 LSB at tt, ss_cold, ss_hot and ff_hot).
The `.ci/run` of commit dccd3a2, which only restructures the strip script's code, printed the same
values in every row and the same verdicts on a fresh clone (1642 s, of which 986 s in the spec
check and 640 s in the faults). The `.ci/run` of commit 20dd2e7 (1644 s) printed the same values
in every row that it had, and the same verdicts; the rows strip_cap_agreement and schematic_core
came later.

`signoff run --release` was run on every configuration in the clone of commit 20dd2e7, before
those rows were added, with HOME set to an empty folder as `.ci/run` sets it. Each ended with
SIGNOFF PASS, and the converter's spec check printed the same figures as the table below in
every other row:

    SIGNOFF PASS kairn: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt
    SIGNOFF PASS kairn_bootstrap: 5 passed; not applicable: lef, rebuilt, goals, faults
    SIGNOFF PASS kairn_cdac: 5 passed; not applicable: lef, rebuilt, goals, faults
    SIGNOFF PASS kairn_comparator: 5 passed; not applicable: lef, rebuilt, goals, faults

The one item in `signoff/pending` is the whole macro, which is not drawn yet and is beyond the
specification's rows. The crossings that CI does not run are recorded in doc/crossings.rst, where
every row was met in a `make crossings` run of commit b727b63, before the changes to the logic and
the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENOB, near-Nyquist sine at -0.5 dBFS of +-0.9 V, model, worst corner, extracted DAC capacitances | at least 7.2 | 7.7933 | bit | ff_hot | 7.7933 | 7.849 | met |
| ENOB stretch goal, model | at least 7.5 | 7.7933 | bit | ff_hot | 7.7933 | 7.849 | met (stretch) |
| largest \|DNL\|, model, extracted capacitances with the strip-to-opposite-plate parasitic | at most 0.5 | 0.0782 | LSB | tt | 0.0782 | 0.0782 | met |
| largest \|INL\|, model, extracted capacitances with the strip-to-opposite-plate parasitic | at most 0.5 | 0.0606 | LSB | tt | 0.0588 | 0.0606 | met |
| full-scale input step sampled within the 25 ns track window, error at the sampling instant | at most 0.5 | 0.17562 | LSB | ss_hot | 0.14582 | 0.17562 | met |
| sampling-network SFDR, 4.9 MHz sine at -0.5 dBFS, worst corner | at least 58 | 82.91 | dB | ss_cold | 82.91 | 85.79 | met |
| sampling-network SFDR over fixed-seed mismatch samples, typical corner | at least 58 | 85.91 | dB | tt sample 6 | 85.91 | 87.05 | met |
| comparator decision for a 7 mV differential input, from its clock edge | at most 2 | 1.795 | ns | ss_cold | 1.6544 | 1.795 | met |
| analog power at 10 MS/s from transistor simulation, supply and reference | at most 300 | 75.174 | uW | tt | 75.174 | 75.174 | met |
| logic power at 10 MS/s from the routed flow's report | at most 300 | 157.91 | uW | tt | 157.91 | 157.91 | met |
| whole circuit on transistors, largest code error against the ideal +-0.9 V transfer with the offset removed, typical corner | at most 1.5 | 0.6437 | LSB | tt | 0.6437 | 0.6437 | met |
| whole circuit on transistors, largest code error against the ideal +-0.9 V transfer with the offset removed, every corner | at most 1.5 | 0.8566 | LSB | ff_hot | 0.5916 | 0.8566 | met |
| model against transistors on every code of a short sine conversion, every corner | at most 1 | 1 | LSB | tt | 1 | 1 | met |
| largest difference between the layout script's strip capacitances and extraction | at most 10 | 1.555 | % | tt | 1.555 | 1.555 | met |
| self-checking logic bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routed logic, router violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| routed logic, worst setup slack at the slow corner | at least 0 | 0.0232 | ns | tt | 0.0232 | 0.0232 | met |
| routed logic, worst hold slack at the slow corner | at least 0 | 0.4052 | ns | tt | 0.4052 | 0.4052 | met |
| routed logic, worst setup slack at the fast corner | at least 0 | 1.0603 | ns | tt | 1.0603 | 1.0603 | met |
| routed logic, worst hold slack at the fast corner | at least 0 | 0.0808 | ns | tt | 0.0808 | 0.0808 | met |
| largest \|Vds\|, \|Vgs\|, \|Vgd\| or \|Vbs\| of any bootstrap device, step and rail inputs; the device models hold to 1.95 V | at most 1.95 | 1.9441 | V | ff_hot | 1.7628 | 1.9441 | met |
| latch output at the end of the reset half, distance from its rail as a share of vdd, both input signs | at most 10 | 0.0070632 | % | ff_hot | 3.1141e-07 | 0.0070632 | met |
| top-plate error at the comparator clock edge after track release and after the worst unary step, ctl late by the slow budget | at most 0.1 | 0.0069302 | LSB | ss_hot | 0.00021136 | 0.0069302 | met |
| decision threshold in the last trial of codes 253 and 2 through the whole core, top-plate LSB; the comparator's common-mode kick meets unequal bottom-plate drive there | at most 0.2 | 0.17922 | LSB | ss_cold | 0.10868 | 0.17922 | met |
| differential part of the decision threshold at codes 253 and 2 over fixed-seed mismatch samples, top-plate LSB; the offset, common to both ends, is left to comparator_offset | at most 0.2 | 0.1197 | LSB | tt sample 6 | 0.048909 | 0.1197 | met |
| comparator offset at its pins, mean less and plus 3 sigma over fixed-seed mismatch samples, both held; the -0.5 dBFS sine leaves 50 mV of the +-0.9 V range at either end, which the extracted core's alpha of 0.593 to 0.600 brings to 29 mV at the pins | at least -29, at most 29 | -23.784 | mV | tt, 3sigma of 16 samples | -23.784 | 23.324 | met |
| ENOB of the -0.5 dBFS near-Nyquist sine with the comparator offset at +29 mV and at -29 mV at the pins, the lower, model | at least 7.2 | 7.797 | bit | ff_hot | 7.797 | 7.8417 | met |
| model's sampling SFDR without quantization against a sampling simulation that it was not fitted to, distortion fitted on 32 held samples of 4.6875 MHz at -0.5 dBFS and judged on 32 held samples of 1.5625 MHz at -6 dBFS | at most 3 | 0.4 | dB | ss_hot | 0.02 | 0.4 | met |
| largest difference of any capacitance that the layout script writes from extraction, as a share of the script's value: every coupling and ground term and each plate's whole capacitance against the script's own drawing, and each plate's whole capacitance and strip-to-plate coupling against the drawn kairn_cdac | at most 10 | 1.537 | % | tt | 1.537 | 1.537 | met |
| schematic core against the extracted core, the larger difference of the top plates' sampling gain and of their step when ctl7 falls from mid-scale, as a share of the extracted core's | at most 5 | 0.37 | % | tt | 0.37 | 0.37 | met |
| dc inputs at +0.88 V and -0.88 V read within one code of 253 and 2, whole circuit on transistors | at most 1 | 1 | LSB | tt | 0 | 1 | met |
| effective sampling instant before the top-plate switch gate's crossing, fitted with the offset over the sine conversions; bounded so that a slipped clock cycle cannot hide in the fit | at least 0, at most 1.5 | 0.311 | ns | ff_hot | 0.311 | 1.039 | met |

Of the two rows on the layout script's strip capacitances, dac_cap_agreement compares only the
weights of the drawn kairn_cdac (d to a plate less db to that plate) with the script's, and
strip_cap_agreement compares every capacitance that the script writes, ground terms included.

The error budget at the corner of the lowest ENOB is the opening table of the datasheet,
doc/datasheet.rst, which also gives the pins, the conversion timing, every row with the source of
its figure, the areas and the main curves.

## Behavioural model

kairn/model.py is the converter in equations: bottom-plate sampling on the strips, charge
balance on the two top plates after each trial code, one comparison a bit against the
comparator's offset and noise, and the thermometer decode of the two MSBs. The model bench
(`signoff sim signoff/kairn.toml model --corner tt`) takes its parameters at each corner from
three short decks of the extracted core (the core deck, the sampling deck for two records, and the
noise deck), run side by side on one thread each.

| Parameter | Source |
|---|---|
| strip couplings to both top plates, and the coupling between them | extracted kairn_cdac |
| each top plate's whole capacitance | step of the plates from code 0 to 255 on the extracted core (bench/model_core.sp) |
| comparator offset | one decision a frame at code 128 over a sweep of dc inputs, no mismatch (bench/model_core.sp) |
| comparator noise, an estimate | .noise of the extracted comparator held in its integration phase, weighed by the integration time (bench/model_noise.sp) |
| kT/C | each plate's whole capacitance and the corner's temperature |
| sampling distortion | 32 held samples of a 4.6875 MHz sine at −0.5 dBFS, fitted to fifth order in the input and its slope (bench/model_sampling.sp) |

The same deck runs a second record, 32 held samples of 1.5625 MHz at −6 dBFS, which the fit never
sees, and the row sampling_model_agreement compares the model's SFDR on it with the simulation's.
Both records run at reltol 1e-6, since the second record's third harmonic lies near −98 dBc, and
each runs as two parts side by side to keep the bench's time near that of the core deck.

The aperture delay and incomplete DAC settling are left out of the model, and the rows
aperture_delay and dac_settling bound them. The bench converts a 4,096-sample sine at
−0.5 dBFS near Nyquist with seed 1 for ENOB and SFDR, finds every code transition on a fine ramp
for DNL and INL, runs the sine again with the comparator offset at ±29 mV at its pins, and prints
the error breakdown as input-referred rms. The convert bench runs the same model on its own
inputs and prints the largest code difference from the transistors, the count of codes that
differ, and for each the distance of the transistors' sampled input from the model's transition
toward their code (the largest as model_transition_lsb).

## Routed logic

kairn_sar counts a conversion with a four-flop Gray counter, so one flip-flop changes a cycle and
only the counter and the two-flop enable synchroniser are clocked every cycle. The counter's top
bit is compare, which gates the comparator clock, and track and valid are each decoded from the
counter and run, the synchroniser's output, so both stay low while enable is low. ctl is
registered from cmp behind the kit's integrated clock gate, and the code with its loaded flag
behind another. The four unused counter codes return to the sequence within a conversion through
a track cycle that loads no code. The DAC returns to mid-scale one edge after track rises, never
at that edge. The datasheet gives the counter's states.

kairn_sar goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd by one short script,
flow/run_flow.sh, with its configuration and SDC in flow/. The SDC holds the analog timing: the
120 MHz clock, cmp arriving 2.5 ns after the comparator clock rises at the logic, and ctl and track
at the array's pins within 1.6 ns of the mean clock arrival at the registers, all with 5% derates.
The flow repairs at the slow (ss, 1.60 V, −40 °C) and fast (ff, 1.95 V, −40 °C) Liberty, both
outside the macro's supply range on the pessimistic side. The clock gates are the kit's
sky130_fd_sc_hd__dlclkp_1, which flow/kairn_clock_gate.sv instantiates in place of the simulation
model in rtl/kairn_clock_gate.sv. The stock tree builder puts a root and two leaf buffers on each
of the three clock nets whatever its settings, and the flow's post-tree hook (flow/post_cts.tcl)
removes the leaves, so every clock net keeps one buffer. One hold cell stays, on run's path to
the removal check of the gated registers.

The flow bench (`make flow`, or `signoff sim signoff/kairn.toml flow --corner tt`) runs the
script, times the routed netlist with its extracted parasitics at each Liberty corner in a session
of its own (flow/timing.tcl), simulates the routed netlist with the kit's cell models over 64
conversions of a near-Nyquist sine (bench/kairn_sar_activity.sv, every code checked), and takes
power at the typical Liberty from that activity (flow/power.tcl). It prints the power of each
group and the counts of clock buffers and hold cells, so that a change that brings them back
shows.

The flow bench's figures in the same run:

| Figure | Value |
|---|---|
| router violations, antenna nets | 0, 0 |
| setup and hold slack, slow Liberty | 0.0232 ns, 0.4052 ns |
| setup and hold slack, fast Liberty | 1.0603 ns, 0.0808 ns |
| logic power at tt, 10 MS/s | 157.909 µW: sequential 83.140, combinational 34.520, clock 40.249 (25.5%) |
| clock buffers, hold cells | 3, 1 |
| cell area, die area | 1094 µm², 3587.4 µm² |

In that run's timing logs the worst setup path at the slow corner is ctl8, from t2's register
through the gate that forms t3, against the 1.6 ns budget, and the worst hold path at the fast
corner is track, from a counter register through its decode gate to the port, against the zero
minimum delay of the output. The planted logic fault forces ctl to mid-scale through a gate on run
after its register, and setup_slack_slow read −0.0556 ns with it in the same run. The design notes
record the attempts on the logic's power, from 228.9 µW with a binary phase counter and three
clock buffers a net to the figures above.
## Layout

The three analog blocks of the core are drawn by Magic scripts with the kit's device generators,
and `make all` builds their GDS from the scripts. Each passes DRC in the kit's KLayout deck and in
Magic's full rules, LVS and extraction in its own configuration (signoff/kairn_cdac.toml,
signoff/kairn_bootstrap.toml, signoff/kairn_comparator.toml), and every bench of the converter
simulates their extraction. The picture below is drawn by layout/kairn_picture.py from the built
GDS: kairn_cdac (strip arrays either side of the driver column), one kairn_bootstrap (placed
twice in the core) and kairn_comparator. The core's top level is not drawn yet, and the routed
logic stands apart from it.

![drawn blocks](doc/kairn_core_layout.png)

| Block | Area (µm²) | Contents |
|---|---|---|
| kairn_cdac | 3780.5 | strip arrays and their met1 shields, ten driver pairs, top-plate switches, switch gate driver, enable delay |
| kairn_bootstrap | 541.98 | boost and input MIMs, phase logic, gate pull-down, ten switch segments |
| kairn_comparator | 323.01 | StrongARM with common-centroid input pair, NOR SR latch, output buffer |

The areas are the CELL.area_um2 figures that `signoff run` printed on each block's configuration
in the clean-clone `.ci/run` of commit f6e6e41, the same as in earlier runs since no block was
redrawn. The datasheet's area table is generated from those reports and the flow bench's die area
(3587.4 µm²), and gives the macro as their sum, 8774.8 µm², until the macro is drawn.

## Use

On a fresh machine of the project's kind (SKY130 under `PDK_ROOT`, ngspice with Icarus
co-simulation, Icarus Verilog, OpenROAD with its flow scripts under `FLOW_HOME`, and the
`signoff` tool on the path):

    make all && make convert      # the whole circuit converting at tt, codes and figures printed
    make flow                     # the routed logic, its slack, power and area
    make all && make check        # the tests: pytest, then signoff run on every configuration

The datasheet's tables and curves are drawn from a finished `signoff run` of the converter:

    python3 -m kairn.datasheet build/signoff/kairn
    python3 -m kairn.datasheet_plots build/signoff/kairn

`bash .ci/run` installs what is missing, builds from clean and runs `make check`. `make test` runs
the measurement code's own tests alone. `signoff sim signoff/kairn.toml BENCH --corner CORNER`
runs one bench at one corner on the extracted blocks, and with `--schematic` on their schematic
views.

Each drawn block has two netlists. Its schematic view is spice/CELL.spice, which
`signoff sim signoff/kairn.toml BENCH --schematic` and the schematic bench simulate: kairn_cdac's
carries the strips as capacitor elements with the layout script's values, and kairn_cdac's and
kairn_comparator's carry estimated wire loads on the top plates, each in a line marked
"schematic view". LVS, in each block's own configuration, matches the layout against
build/lvs/CELL.spice, which `make layout` writes from the schematic view less those lines, since
the drawn cell holds them as wiring. The benches of kairn.toml simulate the blocks' extraction,
where the strips are wiring capacitance, so none counts them twice.

The project needs `signoff`, its sign-off tool, which judges every row of the specification from
the benches here. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | hand-written subcircuits, one block a file, each drawn block's as its schematic view, and kairn_strips.spice, the strip estimates written by layout/kairn_strips.py |
| rtl/ | kairn_sar, its clock gate's simulation model and its testbenches |
| flow/ | the OpenROAD flow's script, configuration, SDC and post-tree hook, the kit clock gate for synthesis, and the timing and power scripts of the flow bench |
| bench/ | ngspice testbenches, the model bench's three decks, the co-simulation wrapper, the routed netlist's activity testbench, and the configuration by which the dac_caps bench extracts the strip script's own drawing |
| kairn/ | the behavioural model and its bench runner, measurement code, the convert and flow bench runners, the dac_caps reduction, the sampling and track post-processors, and the datasheet's table and plot scripts |
| layout/ | the Magic scripts that draw kairn_cdac, kairn_bootstrap and kairn_comparator, the strip geometry script, and the script that draws the layout picture |
| signoff/ | the sign-off configurations (the converter and each drawn block), the locked limits and the pending list |
| crossings/ | the configuration of the crossings that `make crossings` runs outside CI |
| doc/ | datasheet with its generated tables and curves, design review, design notes, the crossings record and the layout picture |
| tests/ | tests of the measurement code with their cases, and the planted faults that signoff applies to a copy |

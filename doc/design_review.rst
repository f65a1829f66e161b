Design review
=============

The plan was read before design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand (headroom, range, start-up, timing, budgets) and reported
faults they could show. The plan was fixed as below, and no requirement was eased. Findings R13
to R16 come from a second reading of the fixed plan, also by hand, with no simulation. Findings
C1 to C4 come from the clean-clone run of the first cut that converts on the schematic, and from
single-bench runs of a scratch copy of it. Findings D1 to D4 come from a reading of the drawn and
extracted core: its extracted netlists, layouts, benches, Makefile and layout scripts, with the DAC
weights recomputed from kairn_cdac's extraction. Findings E1 to E6 come from a reading of the
routed logic and the model, with the logic's power read instance by instance from the flow's own
power session, and F1 to F4 from a reading of the revised plan for power, logic and the whole
macro.

"Built now" names the test or run of the current tree that covers a finding. "Later" names the
part of the work that will cover it; those parts stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With top-plate sampling the DAC reaches the comparator attenuated while the input is not,
       so the range shrinks to about ±0.72 V and a −0.5 dBFS sine of ±0.9 V clips.
     - critical
     - Bottom-plate sampling on the strips: top plates at vref during track, d nets follow vinp
       and db nets vinn, so full scale is ±0.9 V for any parasitic.
     - Built now: convert bench, sine at codes 10 to 245 and dc inputs at ±0.88 V read as 253 and
       2 (rows function_tt and function_full_scale). Later: first and last transitions in the model.
   * - R2
     - A DAC cell of C elements only fails LVS, and a pending LVS row could never stand at a
       release.
     - major
     - kairn_cdac holds the drivers and top-plate switches; the strip capacitors live in
       kairn_strips, written by the layout script, until the cell is drawn.
     - Built now: the drawn kairn_cdac in its own analog configuration (drc, lvs, pex), and the
       layout fault that moves a strip to the neighbouring weight's net (row dac_cap_agreement).
   * - R3
     - Drivers from vref with standard PMOS keep about 40 mV of overdrive at ss_cold, so a
       64-unit cell takes 3 to 9 ns to settle.
     - critical
     - pfet_01v8_lvt pull-ups, d and db driven in parallel from full-swing complements, each
       pair sized for its own weight.
     - Built now: dac bench, settling error at the comparator edge with ctl 1.6 ns late (row
       dac_settling, every corner).
   * - R4
     - Clock to ctl at the slow corner is 1.3 to 1.9 ns, and an ideal co-simulation hides it.
     - major
     - ctl is registered from cmp behind a kit clock gate. Convert bridges carry each corner's
       Liberty delays of the gate and the flip-flop into transistor-level kit buffers, cmp reaches
       the logic through a kit buffer, and the SDC holds the budget with cmp's setup.
     - Built now: convert bench at every corner, with ctl registered from cmp and its bridge
       delay from the clock gate and the flip-flop; flow bench with the SDC's port budgets (rows
       setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast); the logic fault
       that forces ctl to mid-scale through a gate on reset_n after its register fails
       setup_slack_slow.
   * - R5
     - StrongARM outputs that reset high, inverted into a NAND latch, make capture a 0.3 ns race
       that reads code 255 when lost.
     - major
     - PMOS-input StrongARM whose nodes that reset low feed a NOR latch directly.
     - Built now: comparator bench, latch output at the end of reset for both signs (row
       comparator_hold, every corner).
   * - R6
     - Registers that reset into track leave the bootstrap capacitor uncharged, so the first
       code after power-up is about 128 with valid asserted.
     - major
     - enable low holds track low, the DAC at mid-scale, the comparator in reset and valid low;
       release is synchronised.
     - Built now: logic bench (enable released at every cycle phase), reset test, and the convert
       bench from a supply ramp with an enable drop in cycle 6.
   * - R7
     - The boosted node reaches vin + 1.6 V, so an uncascoded pull-down or a boost PMOS well at
       vdd sees more than the 1.95 V that the device models hold.
     - major
     - Boost PMOS well on the boosted node and a cascoded gate pull-down.
     - Built now: track bench prints the largest device voltage (row bootstrap_stress, every
       corner) and a planted fault.
   * - R8
     - DAC weights from kairn_cdac alone miss switch, comparator and wire loads, and the source
       voltage at the clock edge leads the real sample.
     - major
     - Weights measured on kairn_core with the comparator attached, and the model fed the input
       at the measured sampling instant.
     - Built now: the convert bench records the input at the top-plate switch's gate crossing.
       Later: the model and model_agreement.
   * - R9
     - met4 strips over a met3 shield lose 23 to 34% of the coupling to the shield.
     - major
     - Strips on met3 and met4 over a met1 shield, met2 cleared, c_u = 0.2 fF, α at least 0.70.
     - Built now: the layout script prints C_top and α for each side, and the dac_caps bench
       compares every weight of the extracted cell with it (row dac_cap_agreement).
   * - R10
     - Liberty-based logic power of 25 to 42 flip-flops is 140 to 240 µW before the clock tree.
     - major
     - 4-flop binary sequencer, clock-gated SAR and output registers, cmp_clk buffered in the
       analog core on the measured supply.
     - Built now: the rtl has 26 flip-flops, the ctl and code registers behind the kit's
       integrated clock gates, and the comparator clock buffer is in kairn_core. The flow bench
       prints power_uw from the routed netlist's own simulation and its clock share (row
       power_logic). The total goal stays open after four recorded attempts (design notes, Logic
       power).
   * - R11
     - The ENOB budget had no settling term and counted SFDR as THD.
     - minor
     - Budget referred to the input with settling and two harmonics at −60 dBc: 7.63 bits at
       α = 0.70.
     - Built now: the model bench's error breakdown at every corner, and the datasheet's budget
       at the corner of the lowest ENOB with the dac bench's settling bound.
   * - R12
     - A pending LVS row with a 'tool:' reason would keep SIGNOFF PASS out of reach.
     - major
     - Removed by R2.
     - Built now: signoff run --release tried on every configuration; the README gives each
       configuration's last line.
   * - R13
     - Rows that need the extracted core would be judged on schematics. A DAC weight extracted
       at 61 units where the script says 64 passes the 10% agreement row, yet gives a DNL of
       −3 LSB at code 191 while the model, reading the schematic, prints nearly zero.
     - major
     - The model, track, sampling and comparator benches will load the extracted netlists of
       all three drawn blocks together and fail when one is missing or older than its layout.
     - Built now: every bench of the core simulates the extraction of all three drawn blocks,
       which signoff makes from their layouts in each run. Later: the model, which reads the
       same netlists.
   * - R14
     - DAC settling at the comparator edge was not measured, and cycle 3 has to open the top
       switches, then the segments, then start the drivers within 0.07 ns of slack.
     - major
     - cmp_clk is delayed by about 0.4 ns in kairn_core, and a DAC bench measures the settling
       error after track release and the unary steps at every corner.
     - Built now: dac bench (row dac_settling) and dac_settle_lsb printed by the convert bench.
       Later: the model takes the settling error per corner.
   * - R15
     - cmp feeding the b7 register and, through the decode, the t2 and t3 registers can be
       captured differently at one edge, so an input near mid-scale reads 192.
     - major
     - Each decision reaches the DAC and the code through one flip-flop only. With ctl
       registered (R4), b7 is captured by t2's register alone, and the register behind t3 holds
       b6, so t3 is t2 and b6 through one gate after the registers; the code is read back from
       the same registers.
     - Built now: rtl structure, the logic bench, and the flow's slack rows with that gate on
       ctl8.
   * - R16
     - A polynomial of the input voltage cannot represent the slope-dependent sampling
       distortion near Nyquist, so the model's ENOB and SFDR read high.
     - major
     - The model's distortion term will carry slope-dependent terms, and the model without
       quantization must reproduce sampling.sfdr_db at each corner.
     - Later: the model. The rule stands in the pending list under the model.
   * - C1
     - The 16 sine codes are the same at every corner, yet code_error_lsb read 0.61 at tt and 1.30
       to 1.34 at the ss corners. The top plates are held at vref through the top-plate switches,
       so their resistance with the top-plate capacitance sets the charge before the switch gate
       crosses vdd/2, by 0.12 to 0.78 ns depending on the corner.
     - major
     - The convert bench fits one aperture delay with the offset, by least squares over the sine
       conversions, and takes the code error at that instant. A row bounds the delay so that a
       slipped clock cycle cannot hide in the fit.
     - Built now: measurement tests of the fit (a known delay of 0.3 and 0.8 ns, a swapped slope
       outside the window, a slipped cycle, a short record) and the row aperture_delay, every
       corner.
   * - C2
     - The track bench read operating points by instance name, and an extracted netlist renumbers
       its devices, so no stress figure would be printed on the drawn bootstrap.
     - major
     - The bench writes every net of both bootstraps, which keep their names through extraction,
       and its post step takes |Vds|, |Vgs|, |Vgd| and |Vbs| of every MOSFET from the simulated
       netlist's own terminals.
     - Built now: measurement tests of the post step (a known netlist and known waveforms, the
       body against the nearer terminal, a missing net and a garbled file fail), and a test that
       the deck writes every net of the bootstrap schematic, which fails with one left out. The
       cascode fault, drawn in the layout, reads 3.19 V at tt.
   * - C3
     - bootstrap_stress missed at ff_hot (1.9506 V, the phase logic's input overshooting with the
       bench's buffer) and at ss, 1.89 V and 0 C, where the boost PMOS and the recharge device
       reached 1.976 V.
     - major
     - Third attempt: track enters the block through a 7 kΩ poly resistor, an 8 fF gate-oxide
       capacitor from the boosted gate to the bottom plate shares the boost's charge, and the
       phase logic's edges are slowed by larger loads. For the crossing, after three recorded
       attempts, a slower precharge through a long release pull-down, pgate's track moved away
       from the gate's, and 4 fF on track1 and kick1 (design notes, Bootstrap stress at the
       crossing of slow devices and a high supply).
     - Built now: track bench, row bootstrap_stress at every corner, and the cascode fault.
       Crossings record for ss at 1.89 V and 0 C.
   * - C4
     - The comparator bench holds 7 mV at its pins but printed no figure of it.
     - minor
     - The bench prints comparator.input_mv, the smallest differential at the pins 20 ps before
       the four clock edges.
     - Built now: comparator bench, every corner (a printed figure, with no row).
   * - C5
     - On the extracted core the convert bench fitted an aperture delay of 1.603 ns at ss_cold,
       over the 1.5 ns bound. The switch gate falls in under 0.1 ns; the delay is the top plates'
       tracking lag through the top-plate switches, which are barely on at ss_cold, and the
       layout had drawn each 2 µm switch as two 1 µm devices.
     - major
     - The top-plate switches are 3 µm a side, drawn as two 1.5 µm devices on the same gate line
       (design notes, Aperture delay on the extracted core).
     - Built now: row aperture_delay at every corner on the extracted core, in the convert bench.
   * - C6
     - On the extracted core the decision threshold at codes 253 and 2 reads 0.214 LSB at ss_hot
       and 0.382 LSB at ff_hot against 0.2 LSB, from 0.029 LSB at ff_hot on the schematic: the
       comparator's kick meets the drivers' pull-ups and pull-downs, which no longer balance once
       the pull-ups are drawn as fingers, and a systematic offset of 0.24 to 0.57 mV rides on both
       ends.
     - major
     - The pull-ups of the weights 32 and 64, which carry 224 of the 256 units, are narrowed to
       six fingers of 2.05 µm and 1.87 µm, sized on the extracted core after two attempts that
       missed at one end of the corners (design notes, Decision threshold on the extracted core).
     - Built now: threshold bench at every corner and over eight mismatch samples.
   * - D1
     - The extracted core gives α = 0.593 to 0.600 at the four corners (the weights' 51.3 fF of
       about 86 fF on each top plate) against the plan's floor of 0.70. The comparator_offset row
       allowed 35 mV at the pins, the −0.5 dBFS sine's 50 mV of headroom times 0.70. At the
       extracted α that headroom is 30 mV at the pins, so an offset of 31 to 35 mV passed the row
       and clipped the sine's peaks.
     - major
     - The comparator_offset row is 29 mV at the pins, with the reason in its about. Where the
       top plate's 35 fF beyond the weights goes is recorded from the extraction (design notes,
       Top-plate capacitance beyond the weights). The error budget is computed with the extracted
       α by the model bench.
     - Built now: row comparator_offset at 29 mV over 16 mismatch samples; model bench, α and the
       error breakdown at every corner.
   * - D2
     - No figure joined offset and range. The model's ENOB with zero offset reads 7.8 bits while a
       part at the offset row's limit clips the sine.
     - major
     - The model runs the −0.5 dBFS sine again with the comparator offset at +29 mV and at
       −29 mV at the pins, referred to the input by the extracted α, and prints the lower ENOB.
     - Built now: row enob_offset (at least 7.2 bits) at every corner, and the fault that puts
       10 fF instead of 1.0 fF on one top plate, which that row catches.
   * - D3
     - The Makefile's strips target was phony and kairn_cdac.gds depended on it, so every make
       redrew and re-extracted the DAC.
     - minor
     - The strip script's outputs are file targets with the script as their prerequisite.
     - Built now: make all from clean, then make all again, which prints "Nothing to be done".
   * - D4
     - kairn_cdac.tcl kept box and label procedures of its own beside the shared ones in
       kairn_draw.tcl, one of them redefining the shared rect.
     - minor
     - One set of drawing primitives in kairn_draw.tcl (boxes, labels and pins, vias, taps and
       rails, kit devices and cells), used by the three blocks' scripts. Only coordinate helpers
       of the DAC's driver column stay in its script.
     - Built now: the three blocks' GDS before and after the change, flattened and XORed layer by
       layer with KLayout, were identical, and each block's configuration passed DRC and LVS.
   * - E1
     - Total supply power read 305.12 µW at tt against the specification's 300 µW, 76.23 µW analog
       and 228.885 µW of routed logic. The logic's power went to 26 reset flip-flops (107 µW), a
       clock tree of three buffers on each of its three nets (50.3 µW), the binary phase counter's
       half adders (14.0 µW), five hold cells (10.2 µW) and the two clock gates (9.7 µW).
     - critical
     - A four-flop Gray-coded sequencer with track and valid decoded from it and run, a loaded flag
       beside the code, and one buffer on each clock net, the tree builder's leaves removed in the
       flow's post-tree hook (design notes, Logic power).
     - Built now: goal total_power_uw, and the flow bench's power by group and its counts of clock
       buffers and hold cells.
   * - E2
     - sampling_model_agreement fitted seven terms to the same 32 samples of one tone that it was
       judged on, so harmonics 2 and 3 came back exactly and the row could not fail.
     - major
     - The distortion is fitted on the 4.6875 MHz, −0.5 dBFS record and judged on a second
       simulation of 1.5625 MHz at −6 dBFS. The fit has fifth-order terms, and both records run
       at reltol 1e-6, since at 1e-4 the judged record's third harmonic was off by 2.4 dB (design
       notes, Sampling fit and its agreement row).
     - Built now: row sampling_model_agreement on the second record at every corner.
   * - E3
     - comparator_offset had only a max, so the mean less 3 sigma (−23.8 mV) was never held.
     - minor
     - min = −29 mV beside max = 29 mV, with the same reason.
     - Built now: row comparator_offset, both lines, over 16 mismatch samples.
   * - E4
     - The datasheet's area table and the macro's area were typed.
     - minor
     - kairn/datasheet.py writes the area table from the blocks' own runs and the flow bench's
       figures. The macro's area stays the sum of its parts until the macro is drawn.
     - Built now: tests/test_datasheet.py (known sums, a missing block, a garbled report). Later:
       the drawn macro's own area.
   * - E5
     - model_agreement read 1 LSB, its limit, at every corner, which says nothing of how near the
       model sits to the transistors.
     - minor
     - The convert bench prints the count of differing codes and, for each, the distance of the
       transistors' sampled input from the model's transition toward their code. The largest is
       printed as model_transition_lsb, with no row.
     - Built now: convert bench at every corner, and tests/test_model_transition.py.
   * - E6
     - kairn_cdac's 24.9 µW is mostly taken to be the gates of its driver pull-ups, two lvt devices
       of 8.4 to 12.3 µm a pair, some 0.7 pF in all, and the pull-ups of weights 1 to 16 are sized
       to the minimum pull-down's resistance rather than to their 1 to 8 fF loads.
     - minor
     - Not taken. The small weights' pull-ups at 1.68 µm and weight 16 at 8.4 µm met every
       threshold, settling and function row in a scratch copy but saved only 2.5 µW at tt, and
       took 0.7 mV from bootstrap_stress's margin at ff_hot. Two smaller sizings missed the
       threshold row at tt or a code at tt (design notes, Pull-ups of the small weights).
     - Runs recorded in the design notes. The drivers are unchanged, so power_analog, dac_settling
       and the threshold rows stand as before.
   * - F1
     - The counter clears to its first state while enable is low, and that state is a track state,
       so a plain decode would hold track high all through reset and raise it mid-conversion after
       an enable drop, and the bootstrap capacitors would never charge (the case of R6).
     - major
     - track and valid are decoded with run, the release synchroniser's output, which changes only
       while the counter holds. compare is the counter's top flip-flop, low in the cleared state.
       valid also waits for the loaded flag, so it never rises before the first code.
     - Built now: the logic bench's checks while enable is low, its enable drops at every phase and
       its unused-code deposits; the reset test; the convert bench's first conversion after the
       supply ramp and its enable drop.
   * - F2
     - The plan's lines for flip-flops and the clock tree were below their floors (each flip-flop
       clocked every cycle costs at least 4.8 µW), and a six-flop Johnson counter left no margin
       under 240 µW.
     - major
     - A four-flop Gray count, so only the synchroniser and the counter are clocked every cycle.
     - Built now: the flow bench's sequential and clock groups, and goal total_power_uw.
   * - F3
     - A LEF written from the drawn layers obstructs only met3 and met4 over the strips, so a tile
       wire on met5 over a top plate could couple about 0.2 fF, one LSB at the comparator.
     - major
     - The whole macro's LEF obstructs met1 to met5 over the DAC, the comparator and the top-plate
       wires, and a test reads the written LEF for met5.
     - Later: the whole macro, which stands in the pending list.
   * - F4
     - A ctl wire two tracks from a top-plate wire couples 45 to 56 aF/µm, so 2 µm gives 0.1 fF and
       moves one plate by half an LSB, an error that neither the model nor a few dc inputs see.
     - major
     - The whole macro's extraction is held to at most 0.02 fF from any switching net to either
       top plate, and the ctl wires enter the driver column away from the top-plate pins or
       between vss guards.
     - Later: the whole macro, which stands in the pending list.
   * - G1
     - The strip script's ground terms were 12 to 30% above extraction, and no row compared them.
     - minor
     - The script's ground model follows the extractor's halo fringe, substrate share and shield
       edges.
     - Built now: row strip_cap_agreement.
   * - G2
     - The schematic core carried no strip capacitors, so it neither sampled nor stepped, and no
       bench simulated it.
     - minor
     - Strips and top-plate wire estimates in the schematic views; LVS matches a copy without them.
     - Built now: row schematic_core.

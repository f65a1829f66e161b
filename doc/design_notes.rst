Design notes
============

Each failure met while the blocks were designed, with its cause and the fix. The runs named are
single-bench runs of the schematic with ``signoff sim``.

Comparator input noise
   The first comparator had a strong tail and 2 by 2 µm input devices. The pair ran in strong
   inversion (gm/id about 3.5) and the hand estimate of input noise was 0.84 mV against a budget
   of 0.45 mV. The tail now limits the pair's current, the pair is 12 µm a side in four fingers,
   and about 10 fF of integration capacitance sits on each drain, which brings the estimate to
   0.35 mV at tt and 0.46 mV at ff_hot. A weaker tail was tried and left out, because it gained
   almost nothing at ff_hot and slowed ss_cold by up to 0.3 ns.

Strip capacitors missing from the benches
   kairn_core instantiated kairn_strips without including its file, and kairn_strips is not a
   listed cell, so every bench that loads the core stopped with an unknown subcircuit. The core
   file then included kairn_strips.spice. Once kairn_cdac was drawn, the benches simulated its
   extraction, which holds the strips as wiring, and the strips left the core; kairn_cdac's
   schematic view carries them now (Strip capacitors missing from the schematic).

Reset test and power-up
   The first reset test declared enable with an initial value of 0. An initializer produces no
   event, so the asynchronous resets never fired before the first clock edge and every output read
   unknown for half a cycle. The test now drives enable low from an unknown value at power-up, as
   the pin is in silicon, and the outputs are known 0.5 ns later.

Comparator tail floating in reset
   In reset the comparator's tail node was left floating. It drifted with the conversion's
   history (from 495 mV to 382 mV over a frame at ff_hot) and pulled both top plates through the
   input pair's gate capacitance, with a tail of several nanoseconds after each DAC step. The DAC
   settling error at ff_hot read 0.103 LSB against 0.1 LSB, and 3e-4 LSB with the comparator
   replaced by two capacitors. An NMOS now holds the tail at ground in reset, so every decision
   starts from the same state. The settling error at ff_hot is now 2.5e-4 LSB, and the
   comparator's decision at ss_cold slowed from 1.36 ns to 1.46 ns.

Driver enable delay
   The delay from track to the drivers was first a chain of long-channel inverters, which
   spread from 0.49 ns to 1.27 ns over the corners, outside the 0.6 to 1.0 ns window between the
   bootstrap segments turning off and the comparator's first decision. A MIM capacitor in its
   place added 11% of its own corner spread. The delay is now a poly resistor into a PMOS gate
   capacitor, followed by a NAND that makes both enables from one node, and spans 0.62 ns to
   0.95 ns.

DAC settling at ss_cold
   With the real strip loads (b5 at 11.6 fF, each unary net at 17.8 fF, and the kick from the
   facing strips) the settling error at ss_cold was 0.156 LSB. The b4, b5 and unary driver pairs
   were widened, and the error read 0.012 LSB. The top-plate switch at 1 µm was 23 kΩ at ss_cold
   and is now 2 µm wide. The drivers were widened again for the comparator's kick (below), after
   which the dac bench read 3.3e-4 LSB at ss_cold.

Strip weights moved by their neighbours
   The top plate couples through the gaps of a row to the strip behind, which shifted weights by
   up to 1.4 units. A first correction loop diverged, because each trim moved the neighbouring
   strips. The script now leaves trim room after each weight's longest piece and damps the
   loop. The largest trim is -2.55 µm on b5, which the extraction comparison will have to
   confirm. A met3 spine for the top-plate rows added 2.1 fF of fringe and was moved to met4.

Bootstrap stress at turn-off
   The gate pull-down's cascode saw 2.4 V to 2.6 V when it pulled down a fully boosted gate. The
   bottom plate of the boost capacitor is now reset first, which pulls the gate down by vin and
   turns the segments off, then the boost PMOS turns off, and the cascoded pull-down acts last.
   Further steps on the way: the bottom plate swung to -0.35 V at turn-on until the reset was
   held two stages past the kick; the cascode's source overshot vdd until its hold PMOS was
   widened to 1.68 µm; the gate lagged the top plate during reset until the boost PMOS was
   widened to 3.36 µm; the reset gate's middle node was kicked below ground until its two series
   NMOS were swapped; long-channel delay stages raised the overshoot at ff_hot to 2.15 V and were
   replaced by minimum-length stages; turn-off took 0.65 ns to 0.82 ns at ss_cold until the input
   RC was removed and the kick taken from the fourth stage; and the N-side gate outran the
   64-unit strips (Vgd 1.96 V at tt) until the bottom-plate-to-vin device was halved to 0.5 µm.

Bootstrap overshoot at ff_hot
   At ff_hot (1.89 V) the largest device voltage in the bootstrap read 2.022 V against the
   1.95 V row. The causes were edges overshooting the rails: the boost capacitor's bottom plate
   dipped to -0.14 V when the reset was released while the top plate still shared charge with the
   gate, the reset pulled the bottom plate down at about 25 V/ns while the boosted gate lagged,
   fast input edges kicked the timing nodes past the rail through the drivers' gate-drain
   overlap, and the gate's rise coupled into vin through the 1 kΩ source. The fixes were a 40 fF
   gate-oxide load that delays the reset release, a slower kick device and a halved kick driver,
   a 10 fF load on the reset node, 2 fF loads on five timing nodes with a wider hold device, a
   stronger pull-down and cascode to win back the lost time, and a 20 fF MIM capacitor from vin
   to vss. The figure came down to 1.9506 V, which still misses the row by 0.6 mV. The bench's own
   kit buffer already puts 1.946 V on track at ff_hot, so a rail-to-rail node has about 4 mV of
   room, and the remaining pairs all sit within 5 mV of the limit. The row stays pending. Steps
   tried and dropped on the way: a long-channel kick device alone, a weaker reset driver, a
   long-channel reset gate, a 3 µm reset device, loads on every timing node (the segments then
   turned off 0.58 ns after track at ss_cold) and a 4.5 µm hold device.

Fault choice for the bootstrap
   Moving the boost PMOS's well to vdd was the first planted fault considered. It raised the
   largest device voltage at tt to 1.952 V, only 2 mV over the row, because the forward-biased
   well clamps the boosted node. The planted fault instead bypasses the pull-down's cascode,
   which puts 3.36 V across the pull-down at tt. Since the track bench measures between the
   schematic's nets, the bypassed pull-down's drain, now on the boosted gate, is outside its list
   of pairs, and the 3.36 V is not read directly. The fault was caught through the cascode's
   floating middle node instead: the pull-down's pairs read 1.9875 V at ff_hot, over the 1.95 V
   row, and 1.82 V to 1.92 V at the other corners (faults run of commit 73b58b7).

Bootstrap fault on the drawn cell
   Once kairn_bootstrap was simulated from its extraction, the fault that patched only the
   schematic changed nothing that was simulated. The patch now makes the same slip in the
   drawing, where the pull-down's drain track meets the gate column instead of the middle
   column, and the patched copy's extraction matches its schematic. With the slip drawn the
   track bench still read 1.9434 V at ff_hot and 1.8668 V at tt, under the row: its fixed list of
   net pairs belonged to the intended circuit, the slipped device's drain to source (boosted gate
   to vss, 3.28 V at ff_hot) was not on it, and the drawn middle node overshot vdd by only 47 mV
   where the schematic's had overshot by 0.1 V. The stress figure is now computed after the
   simulation from the terminals of every MOSFET of the simulated kairn_bootstrap, so a device
   is judged on the nets it really has, and the body is judged against whichever of source and
   drain is nearer to it at each instant. The fault then read 3.19 V at tt and 3.07 V at ss_hot
   (single-bench runs of a patched scratch copy), and the clean core 1.8662 V at tt.

Decision threshold moved by the comparator's kick
   The first convert run at tt read every code near the ends of the range one code toward
   mid-scale, a gain error that left code_error_lsb at 1.61 against 1.5 LSB. It was taken at
   first for history in the comparator, but the comparator is reset between decisions. The cause
   is its clock edge: as the tail rises, the input pair's channels form and draw common-mode
   charge from each top plate, an estimated 29 fC or 260 mV. Near full scale one top plate's strips
   hang on the drivers' lvt pull-ups (7.6 kΩ for a unary cell at tt) and the other's on their
   NMOS pull-downs (1.2 kΩ), so the bottom plates recover from the kick at different rates while
   the comparator decides, and the common-mode kick becomes a differential error. The threshold
   bench, which tries codes 254 and 253 (and 2 and 3) through the whole core and moves the input
   by bisection until the last decision flips, read 1.04 top-plate LSB at tt. Each driver pair's
   pull-up and pull-down now have equal resistance at tt, and both were widened so that the lvt
   pull-ups' spread over the corners leaves little: with pull-ups four times wider and the
   pull-downs matched to them the bench read 0.08 LSB at tt, 0.03 at ss_cold and 0.30 at ff_hot,
   and at twice those widths 0.026 at tt, 0.026 at ss_cold, 0.028 at ss_hot and 0.029 at ff_hot.
   In that step the smallest weights' pull-downs had been lengthened to 0.5 µm to reach their
   pull-ups' resistance; at turn-off their channel charge pushed the small strips about 0.1 V
   below ground and raised the largest voltage across the bootstrap's segments at ff_hot from
   1.9506 V to 1.965 V. They are back at minimum length and width (2 kΩ), with 8.4 µm pull-ups
   to match, and the segments read 1.9506 V again; the threshold bench read 0.026 LSB at tt and
   0.029 at ff_hot with these sizes. Kick compensation
   capacitors from the top plates to the comparator's inverted clock (2.5 fF a side) were tried
   first on a shorter bench and only brought the shift from about 5.5 mV to 1.8 mV at tt; a
   capacitor would not track the input pair over the corners either, and was dropped. The row
   comparator_threshold holds the figure at 0.2 LSB at every corner.

Bootstrap stress at the top of the supply
   The third attempt at bootstrap_stress treats the two places where it missed. Track now enters
   the block through a 7 kΩ poly resistor into the first phase-logic stage, which filters the
   overshoot of the driving buffer before any gate sees it. An 8 fF gate-oxide capacitor from the
   boosted gate to the bottom plate shares the boost's charge, so the gate's step at turn-on is
   smaller, and the loads on track3, kick and middle grew to 2 fF, 4 fF and 4 fF to slow the
   edges that overshot. Single-bench track runs of commit 73b58b7 read 1.8664 V at tt, 1.7900 V
   at ss_cold, 1.7723 V at ss_hot and 1.9461 V at ff_hot, every corner within the 1.95 V row, with
   track settling between 0.038 and 0.060 LSB.

Comparator on its extraction
   The first drawn comparator decided in 2.546 ns at ss_cold against the 2.0 ns row, because the
   extracted wiring on its inner nodes was 5 to 20 times the estimates in the schematic. The clock
   inverter, the latch and the SR latch were widened, and the two capacitors that had stood for
   wiring on the latch's outputs were removed, since the drawn wires now carry about 10 fF each.
   The tail was widened to 1.5 µm, which is more than the noise design asked for; its effect on
   the input-referred noise has not been simulated. The cell's own configuration then read
   1.261 ns at tt, 1.735 ns at ss_cold and 0.951 ns at ff_hot. With this cell extracted in the
   whole core, 16 mismatch samples at tt gave a comparator offset of 26.1 mV as 3 sigma about the
   mean, against the row's limit of the time, 35 mV.

Bootstrap layout
   The first LVS run found the boosted gate without the cascode's drain, which had not been
   routed, and two source strips of the 1 µm devices on the wrong nets, because an integer
   division in the script halved their length to zero. The cascode is now drawn with its gate
   contact below, which brings its drain onto the gate track, and the division is in floating
   point. DRC then found substrate taps 0.185 µm from diffusion (difftap.3), metal3 within 1.2 µm
   of the MIM bottom plates (capm.2b_a, capm.11), notches where 0.26 µm via pads sat on 0.23 µm
   stubs (met1.2), and spacing faults between stacked vias and adjacent tracks (met2.2, met3.2,
   via3.5). The taps were moved to 0.285 µm, both MIM top plates are reached through metal4
   tongues that drop to via3 well outside the plates, the stubs are 0.26 µm wide, and the pads
   were laid along x.

Bootstrap stress on its extraction
   The first extraction read 1.9768 V at ff_hot on the track bench. The reset node was lifted
   78 mV above vdd as the gate boosted, through 1.86 fF to kick2 on the adjacent column and
   1.15 fF to the gate on the adjacent track. The reset track was moved one pitch from the gate
   track and alternate columns were put on metal4, which brought the bottom-plate class from
   1.970 V to 1.940 V and the phase logic from 1.960 V to 1.933 V.
   The switch segments then read 1.977 V at ff_hot. When track rises, the top-plate switches
   pull the top plates from about 1.18 V to vref while the strips still float, so the strips are
   dragged below ground until the segments turn on; the drawn wiring had slowed the phase logic
   enough that the gate's precharge started 0.14 ns later than on the schematic, and a strip
   reached −65 mV while vinp was kicked to 1.911 V. Cutting the extracted wiring in copies of the
   netlist showed that no layout change within the cell would reach the row. The top-plate switch
   gate's pull-up in kairn_cdac was made weak (0.42 µm by 0.5 µm), so that the top plates are
   connected after the segments have turned on, while the falling edge that sets the sampling
   instant keeps its strong pull-down. On the extracted bootstrap at ff_hot the track bench then
   read 1.9398 V, with the segments at 1.925 V. A pull-up of 0.42 µm by 0.15 µm read 2.017 V,
   because the top plates then moved just as the segments began to conduct, and 0.42 µm by 1.2 µm
   read 1.9406 V.

Driver sizes lost in LVS
   netgen matched the parameterised driver subcircuit with its default sizes (w = 0.84 µm where
   the instance gave 8.4 µm, 50 property errors), because it ignores instance parameters. The
   drivers are now one shared select circuit (kairn_dacsel) and one subcircuit for each size
   (kairn_dacdrv1, kairn_dacdrv16, kairn_dacdrv32, kairn_dacdrv64), with the sizes written out.

DAC array layout
   The first Magic DRC of the driver column reported 271 errors: metal3 minimum area on lone via2
   pads before the risers were drawn, and notches in metal1 and metal2 where 0.28 µm tracks met
   0.32 µm via pads. Every metal2 track is now 0.32 µm wide and the pull-down gate columns are as
   wide as their pads. In the slab of the switch gate driver, topgate's metal3 sat 0.26 µm from
   the vref riser, the switch drain's via stack was under metal3 minimum area, the delay
   resistor's head via was 0.19 µm from the wide shield (0.28 µm required), and the switch
   fingers were 0.17 µm apart in diffusion (0.27 µm required). The first LVS run lacked the vref
   and vdd labels, and after the pull-ups were inset the vref label no longer lay on metal.

Strip weights against the drivers
   The extracted weights were compared with the strip script's estimates after each change of the
   array. Bit 4 read 3.171 fF against 3.2 fF because a new spine overlapped a row and the script
   counted one edge twice; the spine now abuts the row. Bit 0 read 1.25% high with a spine 0.6 µm
   from the strip ends, since Magic counts more fringe there than the script; the gap is now
   1.5 µm. The pull-ups' d metal, 3.4 µm from the top plates' row ends, added 2.4 aF to d0
   (1.2% of bit 0); the four-finger pull-ups are now inset by 2.4 µm and the small weights'
   risers sit farthest from the arrays. The top rows beside the short weights now stop at a spine
   of their own, which takes their unused length off the shield and raised the script's α from
   0.694 to 0.706. On the extracted cell the dac_caps bench read α = 0.717 on each top plate at
   tt, before the comparator's input is added.

Strip ground terms against extraction
   The strip script's ground terms were 12 to 30% above Magic's extraction of the script's own
   drawing: d1 to vss 0.3676 fF against 0.2574 fF, each plate 16.48 fF against 14.50 fF, while
   its couplings agreed within 0.2%. Row dac_cap_agreement compares only the weights, so no row
   saw it. The script gave an edge beside a neighbour the share 2/π·atan(gap/height) of its
   fringe and an open edge all of it, all to the shield. Magic's extractor spreads each edge's
   fringe over the 8 µm halo beside it, cut short by the nearest metal4 within the shield halo:
   the shield takes 2/π·atan(k·d) between its near and far distances, with k = 0.02 µm⁻¹ for
   each aF/µm² of the pair's area capacitance (0.30 µm⁻¹ for metal4 over metal1), and the
   substrate takes what is left up to the cut. The stubs past the shield's end go to the
   substrate, and the shield's own edges fringe up to them. That form was read in Magic's
   extractor source, and single metal4 strips over metal1, over the substrate and beside
   neighbours at 0.3 to 3 µm, extracted by signoff extract in a scratch folder, gave the same
   shares. The script now computes its ground terms so. It also described each short top row
   as starting under its own spine, so the overlap was counted twice (0.37 fF on each plate);
   the rows now start at the spine's far edge, which leaves the drawn union unchanged
   (kairn_cdac's GDS compared layer by layer, labels too). The new row strip_cap_agreement
   compares every value that the script writes with the extraction of its drawing, and the
   plates and strip-to-plate couplings with the drawn kairn_cdac: 29.96% before the mend and
   1.54% after (single dac_caps runs at tt), the worst now the plate's whole capacitance in the
   drawn cell, whose switches add wiring. The weights, the drawing and the converter's rows are
   unchanged; the script's own α now reads 0.726 and its plates 70.53 fF.

Strip capacitors missing from the schematic
   When the strips left the core, no netlist of the schematic placed them: kairn_cdac's netlist
   held the drivers and switches alone, because it was also the netlist that LVS matches, and a
   capacitor element there fails LVS (design review R2). No bench simulated the schematic, so the
   schematic core that a user simulates neither sampled nor stepped. The schematic bench now runs
   one short dac deck on the schematic views and on the extraction side by side; before the mend
   it read a sampling gain of 0 against −0.5968 and a ctl7 step of 0 against −268.33 mV
   (single run at tt). kairn_cdac's schematic view now places kairn_strips, in a line marked
   "schematic view", and each block's configuration matches its layout against
   build/lvs/CELL.spice, which make writes from the schematic less such lines. With the strips
   alone the schematic read −0.6388 and −287.27 mV, 7.06% above the extraction against the row's
   5%: the schematic views had none of the blocks' own wiring on the top plates, about 3.4 fF on
   each comparator input (1.2 fF of it between the two) and 0.95 fF on each plate's wire to its
   switch, figures read from the drawn cells' extraction. Those wire estimates now stand in
   kairn_comparator's and kairn_cdac's schematic views, marked the same way, and the row reads
   0.37% (gain −0.5988, step −269.32 mV, single run at tt). The extracted netlists that the
   benches simulate are unchanged, subcircuit by subcircuit.

Top-plate attenuation in the core
   The architecture's budgets take α, the switched weight over the whole top-plate capacitance,
   at no less than 0.70. The extracted kairn_cdac alone reads 0.717 on each top plate (dac_caps
   bench at tt), but the dac bench of the whole extracted core read α = 0.603 at tt, and the
   convert bench 0.619 on the schematic. The comparator's input pair and its wiring add about
   13 fF to each top plate beyond the array's own 71.5 fF. The LSB at the comparator is then
   4.2 mV instead of the 4.9 mV the budget assumed. This is not mended yet: the comparator's
   rows are judged at 7 mV and at its measured offset, and the error budget of the datasheet will
   use the α measured on the extracted core.

Bench run time on the extracted core
   With the three blocks extracted, one threshold run at tt took about 18 minutes and one dac run
   7 minutes, because both capped the time step at 10 ps over 100 ns to 330 ns of simulation. At
   a 50 ps cap, left to the simulator's error control near the edges, the dac bench read the same
   held values within 10 µV and a settling error of 0.00125 LSB against 0.00106 LSB, in 112 s
   against 443 s. The threshold bench read shifts of −2.021 mV and −2.553 mV against −2.023 mV and
   −2.334 mV, a difference within one step of its bisection (0.375 mV), in 433 s against about
   1250 s (single-bench runs at tt of commit a5bb9c9 in two scratch copies).
   The convert bench was the longest: on the extracted core it converted about one code in two
   minutes at tt, against one in 80 s on the schematic, so a corner would have taken close to
   50 minutes. Capping its step at 0.5 ns and sampling the input's PWL every 1 ns gained almost
   nothing, since the step is set by the clock edges. It now uses ngspice's KLU solver, which ran
   the dac bench in 63 s against 112 s; its first two codes at tt (245 and 172) equal those of the
   default solver, and no longer run was compared before the clean-clone CI run. The bench's time
   limit was raised from 40 to 90 minutes (60 minutes since the split below).
   The clean-clone CI run of edfb308 still took 3683 s, 3277 s of it in the converter's spec
   check, against the 30 minutes that CI may take on 8 cores. Single-bench runs at tt on this
   machine (scratch copies of 3ce1d9c, several at once) gave the shares: the sampling bench about
   6 minutes a run, and it runs at four corners and eight mismatch samples; the threshold bench
   369 s, at four corners and eight samples; the convert bench 1846 s at one corner; track 108 s,
   dac 76 s, the comparator and offset benches seconds. Three changes, none of them to a limit or
   to what a bench measures:
   KLU for every bench of the converter's configuration. It is a direct solver like the default
   one, and the threshold bench at tt printed the same shifts to every digit (0.53705 mV and
   0.0060366 mV) in 221 s against 369 s; the sampling bench printed the same 88.17 dB.
   reltol 1e-3 in the convert deck alone, against the project's 1e-4. The convert bench at tt gave
   the same 20 codes in 1100 s against 1846 s; the top-plate difference 20 ps before each of the
   163 comparator edges agreed within 0.094 mV (0.022 top-plate LSB, median 0.012 mV), and the
   comparator edges within 22 ps. The threshold and sampling benches, whose figures are fractions
   of a millivolt, keep 1e-4.
   The convert deck split in segments that run as ngspice processes side by side, each from its
   own power-up. A later segment's input keeps the sine's phase of one long run, and the aperture
   fit reads the segments' waveforms on that run's time. In two segments (the first ten sine
   conversions, then the last six with the dc inputs, the enable drop and the conversions after
   it) the bench gave the same 20 codes at tt as the single deck, in 677 s (single-bench run of the
   working tree with the wider top-plate switches, below). The clean-clone CI run of 34a1fce with
   these three changes took 1915 s, 1656 s of it in the converter's spec check, still over the 30
   minutes. The deck is now three segments (eight sine conversions, eight more, then the dc
   inputs with the enable drop), and the supplies ramp over 50 ns with enable released 52 ns
   later, where the single deck had ramped over 200 ns and released at 302 ns: nothing in the
   bench reads the ramp, and the logic's reset test is the logic bench's. At tt this gave the
   same 20 codes again in 401 s. The drawn blocks' own configurations, up to 4 minutes on one core, now
   run beside the converter's in `make signoff` instead of after it.
   The clean-clone CI run of 181a4a6 took 1511 s, 1376 s of it in the spec check. The threshold
   bench's wider search (below) adds two transient runs to each of its twelve runs; the CI run of
   ed09b7f took 1811 s, with a `make crossings` run on one core beside it for 18 minutes.

Systematic offset of the drawn comparator
   With the drawn comparator in the extracted core, the threshold bench read 0.559 LSB at tt
   against 0.026 LSB on the schematic, with both ends shifted alike (−2.19 mV and −2.71 mV), so
   the cause was an offset and not the drivers' kick. The input gate tracks were stacked, inn
   beside the tail strips and inp beside the vdd rail, which gave C(inn, tail) 0.500 fF against
   0.383 fF and C(inp, vdd) 1.34 fF against 1.00 fF, and the tail swings by about vdd at the clock
   edge. The input tracks now swap places at the pair's axis, inn bridging on metal3, and the
   drain tracks xa and xb swap the same way, xb bridging on metal1. Every mirror pair of inp,
   inn, xa, xb, outa and outb then extracts within a few percent, and the bench read 0.126 LSB
   (shifts of 0.536 mV and 0.226 mV, single-bench run at tt). The added wire on xa and xb raised
   the resolve time at tt from 1.261 ns to 1.291 ns. About 0.38 mV of offset remains whose source
   was not found, and the SR latch's nets, which act only after the decision, are not balanced.

Inner nets of the bootstrap under a layout fault
   When signoff runs a planted layout fault, the patched cell's extraction has no schematic to be
   matched against, so its nets are named by their labels alone. The track bench's post step reads
   every net of every bootstrap MOSFET by name, and an unlabelled net would have stopped the
   faulted run, which is no catch. Each of the sixteen inner nets of kairn_bootstrap now carries a
   label on its metal2 track; the drawn shapes are unchanged (an XOR of the GDS before and after
   found no difference) and the cell's own configuration still passes.

Decision threshold on the extracted core
   The clean-clone CI run of commit edfb308 read comparator_threshold at 0.127 LSB at tt and
   0.072 LSB at ss_cold, but 0.214 LSB at ss_hot and 0.382 LSB at ff_hot against the 0.2 LSB row.
   The differential part, kick_lsb, was 0.126 and 0.250 LSB there, against 0.029 LSB at ff_hot on
   the schematic, so the drivers' pull-up and pull-down no longer balance the comparator's kick
   once the strips' and drivers' wiring is extracted. This is not mended yet; the row stands in
   the pending list.
   Single threshold runs at each corner on the extracted core (scratch copies of 3ce1d9c, no
   mismatch) split the two ends. Frame a (code 253) and frame b (code 2) moved by +0.537 and
   +0.006 mV at tt, +0.171 and +0.301 mV at ss_cold, +0.845 and −0.151 mV at ss_hot, +1.631 and
   −0.501 mV at ff_hot, with a top-plate LSB of 4.24 to 4.27 mV. The part common to both ends, an
   offset, is 0.27, 0.24, 0.35 and 0.57 mV; the part of opposite sign, the kick through unequal
   drive, is ±0.27, ∓0.07, ±0.50 and ±1.07 mV. At ff_hot the offset alone uses 0.13 of the
   0.2 LSB, so the kick would have to stay within ±0.3 mV there while it spans 2.2 mV between
   ss_cold and ff_hot. The on-resistance near the rails of the unary pair as drawn (eight
   2.2 µm lvt fingers against one 0.9 µm nfet, kit models, a dc operating point) is 874 and 790 Ω
   at tt, 1356 and 971 Ω at ss_cold, 1087 and 1365 Ω at ss_hot and 669 and 779 Ω at ff_hot; the
   kick does not follow the difference of these alone (it is largest at ff_hot, where the
   difference is smaller than at ss_hot), so the edge rate of the kick, faster at ff, weighs in.
   The weights 32 and 64 carry 224 of the 256 units, so their pull-ups were narrowed to move the
   balance, each attempt judged by threshold runs at the four corners (no mismatch) on the
   extracted core with the wider top-plate switches of 34a1fce, in scratch copies. Second attempt,
   six 2.2 µm fingers (13.2 µm) for the unary pull-ups and six 2.0 µm fingers for weight 32:
   0.099, 0.120, 0.145 and 0.216 LSB at tt, ss_cold, ss_hot and ff_hot, still over at ff_hot.
   Third attempt, five fingers (11 µm and 10 µm): 0.201, 0.222, 0.169 and 0.189 LSB, now over at
   tt and ss_cold, where code 2's end had moved past the row. Between the two, each end moved
   close to linearly with the pull-up width, and the interpolation put the smallest worst case,
   0.158 LSB, at 12.3 µm. Fourth attempt, six fingers of 2.05 µm (12.3 µm) for the unary pull-ups
   and six of 1.87 µm (11.22 µm) for weight 32: 0.149, 0.170, 0.118 and 0.166 LSB, ends at +0.068
   and +0.630 mV at tt, −0.278 and +0.713 mV at ss_cold, +0.386 and +0.486 mV at ss_hot, +0.704
   and +0.359 mV at ff_hot. The dac bench read a smaller settling error at ss_hot with
   the narrower pull-ups (0.0071 LSB against 0.025 LSB, single run), whose cause was not looked
   into; kairn_cdac's own configuration passed. These are
   the drawn sizes. The part common to both ends grew from 0.27 to 0.35 mV at tt with the
   narrower pull-ups, so the drivers carry part of it too.
   The clean-clone CI run of 181a4a6 met comparator_threshold at every corner (0.149, 0.170,
   0.118 and 0.166 LSB) but failed comparator_threshold_mismatch: two of the eight samples printed
   99, the bench's mark for a search that did not bracket the flip. Their offsets were about
   +13.5 mV and −15 mV at the top plates, while the bench searched ±24 mV of input, only about
   ±14 mV at the top plates with α near 0.6, against the 35 mV that the comparator_offset row
   then allowed at the pins. Fewer pull-up fingers had renumbered the devices, so each sample drew other
   mismatch for the comparator than in the run before. The search now spans ±64 mV of input (about
   38 mV at the top plates) and halves nine times instead of seven, so its last step is 0.25 mV of
   input against 0.375 mV, at two more transient runs a sample.
   The clean-clone CI run of ed09b7f then read comparator_threshold at 0.158, 0.179, 0.109 and
   0.157 LSB at tt, ss_cold, ss_hot and ff_hot, and comparator_threshold_mismatch from 0.049 to
   0.120 LSB over the eight samples.

Aperture delay on the extracted core
   The same CI run fitted an aperture delay of 1.603 ns at ss_cold, over the 1.5 ns bound of the
   aperture_delay row, against 0.78 ns on the schematic; tt read 0.401 ns, ss_hot 0.971 ns and
   ff_hot 0.446 ns. The code error stayed at 0.53 to 0.75 LSB at every corner, so no cycle slipped.
   The convert bench fits the delay to 16 quantized codes, so each figure carries about 0.15 ns of
   quantization noise. A scratch deck that holds 19 samples of a 4.9 MHz sine on the extracted core,
   as the sampling bench does, and fits the phase of the held top-plate difference against each
   switch gate's crossing read 1.464 ns at ss_cold and 0.546 ns at tt (single runs of that deck,
   not part of the project). The switch gate falls in under 0.1 ns there, so the delay is the top
   plates' tracking lag: while tracking, the bottom plates follow the input and the top plates
   follow vref through the top-plate switches, whose resistance times the top-plate capacitance
   sets the charge that much earlier. At ss_cold those lvt switches see 0.81 V of gate drive with
   source and drain at 0.9 V and the body at ground, so they are barely on. The layout had drawn
   each 2 µm switch as two 1 µm devices, where the schematic has one 2 µm device; how much of the
   rise from the schematic's 0.78 ns comes from the narrower devices' model bin and how much from
   the extracted top-plate capacitance was not separated. Each side is now 3 µm, drawn as two 1.5 µm
   devices in the same place and on the same gate line; the deck read 0.970 ns at ss_cold (9
   samples), the held gain fell from 0.599 to 0.593 with the switches' added junction, and the
   track bench read the same stress as the CI run of edfb308 (1.9386 V at ff_hot, 1.7967 V at
   ss_cold) and settling of 0.153 and 0.147 LSB (single-bench runs); at the crossing of ss, 1.89 V
   and 0 C the stress read 1.9659 V against 1.9621 V. kairn_cdac's own configuration passed with the
   change. The clean-clone CI run of 34a1fce then fitted 0.411 ns at tt, 0.936 ns at ss_cold,
   0.776 ns at ss_hot and 0.433 ns at ff_hot. The wider switches cost some of the sampling
   network's linearity: sampling_sfdr read 86.76, 81.87, 83.51 and 84.71 dB there, against
   83.17 dB (ss_hot) to 88.17 dB (tt) in the CI run of edfb308, all far above the 58 dB row; their
   larger channel charge, split between the top plate and vref at turn-off while the top plate
   still carries the tracking lag, is the likely path, not separated by a run. Track settling read
   0.143 to 0.172 LSB against 0.129 to 0.159 LSB.

Top-plate capacitance beyond the weights
   The model bench reads each top plate's whole capacitance from the step of the plates when the
   DAC moves from code 0 to code 255 on the extracted core, and the extracted kairn_cdac gives the
   rest. At tt (model bench, single run) topp carries 85.9 fF, of which 51.3 fF are the switched
   weights. The other 34.7 fF divide as follows.

   .. list-table::
      :header-rows: 1

      * - Part
        - fF
        - Source
      * - strip overhead, the C' strips and the common lengths of both strips of every cell
        - 4.8
        - extracted kairn_cdac, couplings of the d and db nets
      * - met1 shield and wiring to ground, vref, the switch gate and vdd
        - 15.5
        - extracted kairn_cdac, of which 14.5 fF to ground
      * - top-plate switch, junction and overlap
        - 2.0
        - small-signal analysis of the extracted kairn_cdac at 0.55 V, less its capacitors
      * - comparator input in reset
        - 10.0
        - small-signal analysis of the extracted kairn_comparator at 0.55 V
      * - wire from the array to the comparator
        - 1.0
        - estimate in kairn_core
      * - rest, the comparator's input capacitance over the plate's swing from 0.30 V to 0.84 V
        - 1.3
        - difference of the step against the small-signal figures

   The two small-signal figures come from one scratch deck at tt, not part of the project. The
   shield and the comparator's input pair carry most of it. α stays near 0.60, and the error
   budget is sized with that value.

Comparator offset in the model
   The model bench first read the comparator's offset from 17 conversions of the core with dc
   inputs from −6 mV to +6 mV in even steps, one decision each at code 128, and asked for a single
   flip of the decisions. At tt the decisions read 00000010111111111: the comparator decided 1 at
   −0.38 mV at its pins and 0 at +0.07 mV after it. Its latch keeps a fraction of a millivolt of
   memory of the last decision, so the decisions near the flip depend on their order. The offset is
   now the middle of the band of pins' differences where the decisions change, and a band of more
   than four frames fails the bench. The fault that puts 10 fF on one top plate then showed that
   the even sweep cannot reach a large offset: its input-referred offset of about 40 mV left every
   decision at 1, and a second sweep centred where the pins' difference crosses zero left every
   decision at 0, most likely because the comparator's kick draws the same charge from plates of
   unequal capacitance, which no run has separated. The sweep now follows a cubic, 0.9 mV apart
   about its centre and 72 mV out at the ends, and a bracket wider than 1.5 mV at the pins is swept
   again about its middle. The model takes the offset from this sweep at each corner (−0.46 to
   −0.59 mV at the pins, model bench single runs).

Comparator noise estimate
   The first noise deck took .noise at the operating point with the clock high and equal inputs.
   The operating point fell into one of the latch's stable states (outa at 1.8 V, outb at 0 V),
   where the input has almost no gain. With a nodeset of both outputs the solver found the
   metastable point, but there the pair's drains sit at 1.68 V with the pair in triode, which is
   not how the comparator integrates, and the density fell steadily with frequency. The deck now
   holds the integrating nodes xa and xb at 0.2 V and both outputs at ground, so the pair runs in
   saturation as during integration, and .noise refers the pair's differential drain current to
   the input. A free copy of the cell gives the integration time from its clock edge to the point
   where xa and xb reach 0.4 V, and the density is weighed with that boxcar's sinc-squared
   response. The estimate reads 0.26 mV (ss_cold) to 0.37 mV (ff_hot) at the pins, near the
   hand estimate of 0.35 mV at tt.

Sampling fit and its agreement row
   The first sampling deck ran its transient with a 100 ps step bound, which ngspice keeps as the
   largest step, and had not finished after three minutes at tt. It now bounds the step at 1 ns as
   the sampling bench does. Its record is 32 held samples of a coherent 4.6875 MHz sine. The
   first fit had seven terms (constant, x, x², x³ and the slope times 1, x and x²), which for one
   coherent tone span exactly the DC, fundamental, second and third harmonic bins. The
   sampling_model_agreement row, judged on that same record, therefore read 0 dB whenever the
   largest spur was the second or third harmonic, as at every corner, and could not fail (review
   finding E2).

   The row is now judged on a second record, 32 held samples of 1.5625 MHz at −6 dBFS, which the
   fit never sees. With the seven-term fit it read 0.23 dB at tt, 2.98 dB at ff_hot and 3.33 dB at
   ss_cold, a miss, in single model bench runs. The check record's third harmonic lies near
   −98 dBc, a few microvolts, and at the header's reltol of 1e-4 the simulated level was off by
   2.4 dB at ss_cold against runs at 1e-6 and 1e-7, which agree to 0.02 dB. A fit with fifth-order
   terms on the same 1e-4 records read up to 3.52 dB at ff_hot, because the extra terms fitted
   numerical spurs near −105 dBc. The sampling deck now runs both records at reltol 1e-6, and the
   fit has eleven terms (x⁴, x⁵ and the slope times x³ and x⁴ added), which the fit record's fourth
   and fifth harmonics identify. In single runs the row then read 0.03 dB at tt, 0.01 dB at
   ss_cold, 0.46 dB at ss_hot and 0.04 dB at ff_hot. The seven-term fit of those accurate records,
   refitted outside the bench, reads 0.25 to 0.72 dB, so the tolerance was the larger fault. Every
   other bench keeps the header's 1e-4, and none of them judges a figure near −100 dBc.

Model bench run time
   With both sampling records at reltol 1e-6 each record took 137 s of one core at tt, against
   44 s at 1e-4, and the .ci/run of commit 1459646 took 1795 s, of which 1084 s in the spec check
   and 696 s in the faults. The fault on the top plate's load reruns the model bench at the four
   corners one after another, so its time is four times the bench's longest deck. Scratch runs
   of the two records at ss_cold showed where the accuracy comes from. At reltol 1e-4 with a
   tenfold tighter truncation limit (trtol 0.7) the check record read within 0.07 dB of the
   1e-7 reference in 63 s, but the fit record's fourth and fifth harmonics were still buried near
   −109 dBc and the agreement missed by 1.2 dB. At 1e-6 with a looser truncation limit the fit
   record failed the same way, and a 5 ns step bound saved nothing. Both records therefore keep
   reltol 1e-6, and each now runs as two parts side by side, the second with its source ahead by
   half the record and with its own start-up conversions, the same three that the whole record
   had. In single runs at tt and ff_hot the parts gave the whole record's figures to 0.02 dB
   (check SFDR 97.74 and 96.12 dB, difference 0.05 and 0.02 dB).

Model linearity ramp
   The model finds its transitions from the code density of a ramp that reached four codes past
   each end. With the fault that puts 10 fF on one top plate, its offset kept an end code off the ramp,
   and the model printed a DNL of 1 LSB and an INL of 1.26 LSB that belonged to the offset. The
   ramp now reaches further, doubling its margin until it holds codes 0 and 255, and a test holds a
   40-code offset to zero DNL and INL.

Model agreement
   The convert bench runs the model on the inputs at its fitted sampling instants, with its own
   α and the offset it fits. In single-bench runs of commit 86ece4e the model differed from the
   transistors by one code on 2 of 20 conversions at tt, 1 at ss_cold, 1 at ss_hot and 6 at
   ff_hot, against the model_agreement row's 1 LSB. Each of those inputs lies within 0.48 LSB of
   the model's transition, and the transistors' own code error against the ideal transfer reads up
   to 0.74 LSB at ff_hot, so the row holds with no margin in whole codes. The two ends of the
   range, where the comparator's kick meets unequal driver strength (row comparator_threshold),
   are not in the model.

Bootstrap stress at the crossing of slow devices and a high supply
   The crossing of ss devices with a 1.89 V supply at 0 C (``make crossings``) read 1.9659 V on
   bootstrap_stress, |Vds| of the follower from pgate to the bottom plate as track rose: pgate
   stood 0.1 V above vdd while the gate precharged through the cascode. Three attempts are
   recorded, each read with single track runs at that crossing on scratch copies of commit
   efe1105 (``signoff sim crossings/kairn_crossings.toml track --corner ss_cold --at vdd=1.89``).
   A pgate pull-up twice as wide read 2.0626 V, because it turned the boost PMOS off before the
   reset had taken the bottom plate down, and the gate then stood 2.06 V over the bottom plate
   with the rail input. A 4 fF gate-oxide load on pgate read 1.9682 V. A release pull-down of
   0.3 µm length, which slows the precharge, read 1.9527 V, and the phase logic then set the
   figure (kick1 at 1.9527 V, track2 at 1.9505 V).
   The extraction held 0.57 fF from the gate to pgate. With that capacitor cut from a copy of the
   extracted netlist, pgate no longer set the figure. Part of it lay where pgate's track ran
   beside the recharge device's gate track, and with pgate's track moved one pitch away the
   extraction held 0.45 fF and the crossing read 1.9591 V. The slow release pull-down, the moved
   track and 4 fF in place of 2 fF on track1 and kick1 together read 1.9479 V at the crossing,
   and 1.853 V at tt, 1.7796 V at ss_cold, 1.7628 V at ss_hot and 1.9441 V at ff_hot (1.9389 V
   in the .ci/run of commit 5da14f9). Track settling read 0.1756 LSB at ss_hot, its worst corner
   (0.1749 LSB in that run). The largest voltages now sit within 3 mV of the row at the crossing
   and 6 mV at ff_hot, on the follower, the reset against the bottom plate and the phase logic.

Pull-ups of the small weights
   The drivers' lvt pull-ups hold about 0.7 pF of gate, swung over the full supply at every enable
   and trial. The pull-ups of weights 1 to 16 are sized to the minimum pull-down's 2 kΩ at tt
   rather than to their strips of 2 to 8 fF (review finding E6). During the comparator's kick a
   strip moves its top plate by its share of the kick current times its own resistance, so a
   weight's part in the differential error goes with the square of its capacitance, and the
   smallest weights barely enter it. Each attempt was judged by threshold runs at the four corners
   without mismatch and a convert run at tt, in scratch copies of commit ea4481a. The unchanged
   copy read 0.158, 0.179, 0.109 and 0.157 LSB at tt, ss_cold, ss_hot and ff_hot, and at tt a
   code error of 0.522 LSB and 76.26 µW of analog power.

   #. Pull-ups of weights 1, 2 and 4 and the termination unit at four 0.42 µm fingers (1.68 µm),
      and weight 16 at 8.4 µm with a minimum pull-down, as weight 8: 0.157, 0.179, 0.107 and
      0.157 LSB, the same codes at tt and 73.77 µW.
   #. Weight 8 at 1.68 µm as well, and weight 16 at 4.2 µm: 0.184 LSB at tt, where the end at
      code 2 moved one step of the search, from 0.66 to 0.77 mV at the top plates.
   #. Weight 8 at 1.68 µm and weight 16 at 8.4 µm: 0.157, 0.179, 0.107 and 0.157 LSB and
      73.25 µW, but one conversion at tt read 20 for an input 0.44 LSB below the 19/20
      transition, a code error of 0.807 LSB. At that trial the top plates stood 1.70 mV apart at
      the comparator's edge, and the kick took the difference down to about 0.6 mV while the
      latch decided, as it did without the change, so that input lies on the comparator's
      threshold for this pattern of strips. The weaker pull-up of weight 8, on the n side there,
      moved it across.

   With the first attempt's sizes drawn in the scratch copy, the dac bench read 0.0068 LSB at
   ss_hot against 0.0069 LSB, the threshold bench under eight mismatch samples at tt read
   kick_lsb up to 0.119 LSB, and kairn_cdac's own configuration passed. The track bench, however,
   read bootstrap_stress at 1.9448 V at ff_hot against 1.9441 V, on the reset device against the
   bottom plate, which takes 0.7 mV from that row's thinnest margin. The change was therefore not
   taken: it saves 2.5 µW, and the logic alone brings the total within its target. The pull-up
   gates are a smaller part of the DAC's power than their width suggests, and 29% less pull-up
   width saved 2.5 µW. The threshold search's last step is 0.25 mV of input, about 0.035
   top-plate LSB, so a shift smaller than that shows in its figure only where it crosses a step.

The routed logic's failures below come from single runs of ``flow/run_flow.sh`` of the working
tree, each timed with ``flow/timing.tcl`` at the slow and fast Liberty and its power taken with
``flow/power.tcl``, as the flow bench does, before the bench was built.

Clock to ctl through the decode
   The first routed controller decoded ctl from the decision register, the stored bits and the
   phase, three gate levels after the registers and then a port buffer. At the slow Liberty
   (ss, 1.60 V, −40 °C) with the 5% derate its worst ctl path missed the 1.6 ns budget by 2.3 ns.
   ctl is now a register of its own that samples cmp through the decode, so the DAC sees one
   clock-to-output delay and a port buffer. The kept bits are read back from the ctl register,
   which the code is loaded from. The convert bench feeds cmp to the logic through a kit buffer,
   and its bridges carry the clock gate and the flip-flop's delay on ctl.

Two registers on b7
   With every ctl bit registered from the decode, the b7 decision set t2 and t3 at the same edge,
   so two registers sampled cmp. A comparator still undecided at that edge could leave them apart,
   which is the split of review finding R15: the DAC then holds 128 units while the logic counts
   64, and the code can miss by 64 LSB. The register behind ctl8 now holds b6, and t3 is t2 and
   b6 through one gate after the registers, so b7 is captured by t2's register alone.

Tree padding on the comparator clock
   cmp_clk is the clock's fall gated by compare, and the tree builder padded its path with eight
   delay buffers to match the gated registers' latency, 3.8 ns in all at the slow corner. cmp
   then arrived 2.6 ns late at the ctl register. The generated clock on cmp_clk is now created
   once the tree is built, and the tree is built with no insertion-delay balancing.

Comparator clock latency through compare
   With the padding gone, timing still traced cmp_clk's latency through compare's register, from
   the rising edge, and missed by 0.9 ns. The generated clock is now combinational, so its
   latency runs from the clock pin through the gate alone.

cmp through the decode
   Synthesis merged the selection by cmp into the decode, and cmp met three gate levels before
   the ctl register (a311oi with a 0.79 ns slew at the slow corner), which missed by 0.7 ns. Both
   outcomes of a decision are now decoded ahead of it into nets that synthesis keeps, so cmp only
   selects between them.

Set flip-flops on ctl
   ctl6 and ctl7 reset high for mid-scale, and the kit's set flip-flop took 1.44 ns from its clock
   at the slow corner where the reset one takes 0.73 to 0.90 ns. ctl is now held relative to mid-scale so
   that every bit resets low, and the phase counter starts from an idle state of zero for the same
   reason. The smallest port buffer cost 0.43 ns into the array's 15 fF and buf_2 0.30 ns. With
   the gate that t3 takes after the registers (Two registers on b7) ctl8 missed by 1 ps, so the
   outputs now drive the array's pins from their own registers and gates, and only the inputs
   are buffered.

Logic power
   The architecture's 150 µW assumed one clock buffer level. The stock tree builder puts three
   buffers on every clock net, the main clock and each gate's output, and the 26 flip-flops' clock
   pins cost about 4 µW each at 120 MHz whatever their data. Attempts, each a whole flow run with
   power from the routed netlist's own simulation at tt:

   #. Clock buffers limited to clkbuf_2 and clkbuf_4, no delay chains: 270.6 µW, clock 89.1 µW.
   #. clkbuf_1 and clkbuf_2, no dummy loads: 232.9 µW, clock 63.8 µW, with setup missed by
      0.49 ns.
   #. Registers reset low, kept decode and buf_2 port buffers, every slack met: 235.3 µW, clock
      65.4 µW.
   #. Power recovery on every path with slack. The flow's own RECOVER_POWER = 100 stopped in
      global routing (STA-0103, its report_power needs a scene when two corners are loaded), so
      the recovery ran in the step after the tree instead: 235.0 µW, clock 65.5 µW.
   #. t3 behind one gate after the registers (Two registers on b7) and no output port buffers:
      228.9 µW, clock 62.6 µW, which the flow bench read again in the .ci/run of commits 5da14f9
      and cea1bfa.

   power_logic's 300 µW was met, but with the convert bench's 76.2 µW of analog power at tt in the
   .ci/run of commit cea1bfa the goal on total power read 305.1 µW against 300 µW. The clock pins
   and the tree's three buffers a net held most of the logic's power, which sizing cannot reach.

   The sequencer and the tree were then changed. Each attempt below is one run of the flow bench
   (``python3 -m kairn.flow_bench``) on a copy of the working tree, with the same checks of every
   code over 64 conversions.

   6. A four-flop Gray counter in place of the binary phase counter and the registered track,
      compare and valid, the tree unchanged: 194.5 µW, clock 59.4 µW, every slack met.
   7. The tree's buffers removed in the post-tree hook: 146.6 µW, clock 21.1 µW, with setup at the
      slow corner missed by 0.054 ns on ctl8 (Clock gate drive without a buffer). This run also
      lost its input buffers (remove_buffers given a list).
   8. As 7 with the kit's dlclkp_2 as both gates: 146.0 µW, with setup missed by 0.179 ns on track
      (Track through the decode).
   9. One buffer a net, the leaves removed and the roots kept, with track decoded from two counter
      bits and run: 158.3 µW (sequential 83.0, combinational 35.9, clock 39.4), setup at the slow
      corner 0.095 ns, hold at the fast corner 0.114 ns, three clock buffers and one hold cell.
   10. As 9, with the DAC's return to mid-scale one edge later (The DAC's return racing track):
       157.9 µW (sequential 83.1, combinational 34.5, clock 40.2), setup at the slow corner
       0.023 ns, hold at the fast corner 0.081 ns, three clock buffers and one hold cell.

   Two variants of 9 read less and were not taken. With no buffer at all and dlclkp_2 gates the
   logic read 140.1 µW, but the clock port then drives the nine sinks of the main clock itself, so
   the tile's driver pays that net's switching and the figure leaves it out. With a root on the
   main clock alone and dlclkp_2 driving each gated net it read 155.7 µW, 2.6 µW under 9, for a
   tree that departs from the plan's one buffer a net. Attempt 10 is the design, and the flow bench
   of the final .ci/run gives its figures.

Track through the decode
   With the Gray counter, track was first decoded exactly (run and the three track codes, leaving
   the unused 0010 out), which synthesis built as three gate levels into the array's 30 fF. At the
   slow corner it missed the 1.6 ns port budget by 0.18 ns. The unused codes now rejoin the
   sequence through 0010 as a first track cycle that strobes no valid, so track is run with the
   top two counter bits clear, one gate, and the ctl gate is also enabled in 0010 so that the DAC
   is back at mid-scale before the next decision.

The DAC's return racing track
   The first Gray sequencer returned the DAC to mid-scale at the edge that ends LOAD, the same edge
   at which track rises again. Once the convert bench's bridge on track carried its decode gate,
   ctl reached the drivers 9 ps before track at tt, so the drivers swung the strips from the
   final code to mid-scale just before their release, and analog power at tt rose from 76.3 to
   78.0 µW in the .ci/run of commit 1459646. In the routed logic the two paths differ by the clock
   gate on one side and the decode gate on the other, so their order is a race. The return now
   waits for the edge that ends TRACK0, while the drivers are released, and the logic bench fails
   a copy in which the DAC moves at the edge that raises track. A single convert run at tt then
   read 75.2 µW.

Clock gate drive without a buffer
   With every tree buffer removed, dlclkp_1 drove the nine ctl registers directly with a 0.61 ns
   slew at the slow corner, and the registers' clock-to-output delay grew until ctl8 missed by
   0.054 ns. With the root buffer kept after each gate the slew is sharp again.

remove_buffers given a list
   The hook first passed the list from get_cells to remove_buffers as one argument. The command
   did not find an instance of that name and removed every buffer in the design, 22 of them with
   the input buffers, and said only that it had removed 22. The list is now expanded into separate
   arguments, and the flow bench prints the count of clock buffers left.

Unused counter codes in the logic bench
   The first unused-code case deposited each code once, at a fixed cycle of a random conversion.
   Run against a copy of the RTL in which 0010 skipped the return to mid-scale, it still passed,
   because the aborted word happened to steer the next first decision the same way. The case now
   aborts a conversion of 0.8 V after three decisions and in its load cycle, and converts an input
   just above mid-scale next, so a DAC left off mid-scale reads a wrong code. Copies with a counter
   that locks in an unused code, or returns straight to TRACK0 and strobes a stale code, also
   fail.

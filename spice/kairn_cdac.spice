* kairn dac array: the drivers, the top-plate switches and, in the schematic view, the strips
.include kairn_dacdrv.spice
.include kairn_strips.spice $ schematic view

.subckt kairn_cdac topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 track vref vdd vss

* top-plate switch gate
* minimum first stage keeps the load on track small
xtgp1 trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgn1 trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two switch gates and wire, falls about 0.1 ns after track
* weak pull-up: the top plates are connected to vref only after the bootstrap's segments are on,
* since closing them onto floating strips drags the strips below ground at ff_hot
xtgp2 topgate trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgn2 topgate trackb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate switches
* lvt for overdrive at 0.9 v with body effect; their resistance times the top plate sets the charge
* ahead of the gate's crossing, the aperture delay, largest at ss_cold. 3 um a side, drawn as two
* 1.5 um devices: at 2 um drawn as two 1 um devices the extracted core's delay was 1.46 ns at
* ss_cold against the 1.5 ns bound, at 3 um 0.97 ns (design notes, Aperture delay on the extracted core);
* equal devices on one gate keep the charge injection common mode
xswp topp topgate vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xswn topn topgate vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* driver enable delay
* poly resistor into a pmos gate held in inversion sets the 0.6 to 1.0 ns wait after track falls;
* a mim cap would add its own corner spread to the resistor's, so the gate oxide carries the charge
* inverter small next to the resistor's 32 kohm
xdlp1 dlyin track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdln1 dlyin track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32 kohm into 20 ff of gate oxide, about 0.45 ns of the wait
xdlr dlyin dlyrc vss sky130_fd_pr__res_high_po_0p35 l=28.5
xdlc vdd dlyrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.6 ad=0.435 as=0.435 pd=3.58 ps=3.58

* enable: enb low once track is low and the delayed copy has risen, high again when track rises
* ten nor inputs and the en inverter
xenbp1 enb trackb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenbp2 enb dlyrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenbn1 enb trackb enbmid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenbn2 enbmid dlyrc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ten nand inputs
xenp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xenn en enb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* driver pairs
* the comparator's clock edge draws about 29 fc of common-mode charge from each top plate; near full
* scale one side's strips hang on pull-ups and the other's on pull-downs, so any difference of their
* drive turns that kick into a differential error. The lvt pull-ups see 0.9 v of gate drive from
* vref and the pull-downs the full vdd, so the balance moves with the corner: the weights 32 and
* 64 carry most of the charge, and their pull-ups are set on the extracted core so that the
* threshold error at codes 253 and 2 is centred between ss_cold and ff_hot (threshold bench: 13.2 um
* unary pull-ups read 0.216 lsb at ff_hot, 11 um read 0.222 lsb at ss_cold, 12.3 um 0.170 lsb
* at worst; design notes, Decision threshold on the extracted core). The smaller weights keep
* pull-ups of equal resistance to their pull-downs at tt (16.7 kohm um against 0.85 kohm um).
* Pull-downs stay at minimum length: at l=0.5 their channel charge pushed the small strips 0.1 v
* below ground at turn-off, which added 15 mv across the bootstrap's segments at ff_hot.
* 1 to 4 ff per net: 2 kohm each way, the minimum pull-down
xdrv0 ctl0 en enb d0 db0 vref vdd vss kairn_dacdrv1
xdrv1 ctl1 en enb d1 db1 vref vdd vss kairn_dacdrv1
xdrv2 ctl2 en enb d2 db2 vref vdd vss kairn_dacdrv1
xdrv3 ctl3 en enb d3 db3 vref vdd vss kairn_dacdrv1
* 7.7 ff per net: 1.5 kohm each way
xdrv4 ctl4 en enb d4 db4 vref vdd vss kairn_dacdrv16
* 11.6 ff per net: pull-up 1.5 kohm, pull-down 1.05 kohm at tt
xdrv5 ctl5 en enb d5 db5 vref vdd vss kairn_dacdrv32
* unary cells, 17.8 ff per net: pull-up 1.35 kohm, pull-down 0.95 kohm at tt
xdrv6 ctl6 en enb d6 db6 vref vdd vss kairn_dacdrv64
xdrv7 ctl7 en enb d7 db7 vref vdd vss kairn_dacdrv64
xdrv8 ctl8 en enb d8 db8 vref vdd vss kairn_dacdrv64
* termination unit held at zero, sized as the smallest weights
xdrv9 vss en enb d9 db9 vref vdd vss kairn_dacdrv1

* lines marked "schematic view" are the schematic's alone: the drawn cell holds them as wiring,
* which its extraction gives, and the netlist that LVS matches (build/lvs/kairn_cdac.spice) leaves
* them out
* strip arrays: the kit has no such device, so the schematic carries them as capacitor elements with
* the layout script's values (kairn_strips.spice)
xstrips topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 vss kairn_strips $ schematic view
* wire estimates: each plate's wire to its switch runs beside vref, the switch gate and vdd, about
* 0.95 fF in the drawn cell's extraction
cwswp topp vref 0.65f $ schematic view
cwswn topn vref 0.65f $ schematic view
cwgp topp topgate 0.15f $ schematic view
cwgn topn topgate 0.15f $ schematic view
cwvp topp vdd 0.15f $ schematic view
cwvn topn vdd 0.15f $ schematic view

.ends

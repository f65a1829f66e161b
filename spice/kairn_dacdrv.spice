* kairn dac driver pair
* netgen flattens a subcircuit with its own default parameters and ignores an instance's, so every
* driver size is a subcircuit of its own around the shared select logic

.subckt kairn_dacsel ctl en enb upd updb downd downdb vdd vss

* select logic
* minimum gates, each loads only its own output pair; the widest pull-up gate is about 60 ff, and
* the strips still settle to 3e-4 lsb at ss_cold
xnandn1 upd en nandmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn2 nandmid ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp1 upd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp2 upd ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pmos doubled to match the nand's fall
xnorp1 normid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorp2 downd ctl normid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorn1 downd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2 downd ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complements for db, taken in parallel from the select gates
* minimum inverters, one output gate each
xinvp1 downdb upd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 downdb upd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 updb downd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 updb downd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends

* outputs
* lvt pull-ups from vref; the nwell stays on vdd because d follows the input up to 1.35 v during
* track. Weights 1 to 16 match the pull-down's resistance at tt; weights 32 and 64 are narrower,
* set on the extracted core against the comparator's kick (see kairn_cdac)
* pull-downs see the full vdd drive, sized per weight

* weights 1 to 8 and the termination unit
.subckt kairn_dacdrv1 ctl en enb d db vref vdd vss
xsel ctl en enb upd updb downd downdb vdd vss kairn_dacsel
xupd d upd vref vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38
xupdb db updb vref vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38
xdownd d downd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdowndb db downdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* weight 16
.subckt kairn_dacdrv16 ctl en enb d db vref vdd vss
xsel ctl en enb upd updb downd downdb vdd vss kairn_dacsel
xupd d upd vref vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
xupdb db updb vref vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
xdownd d downd vss vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
xdowndb db downdb vss vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72
.ends

* weight 32
.subckt kairn_dacdrv32 ctl en enb d db vref vdd vss
xsel ctl en enb upd updb downd downdb vdd vss kairn_dacsel
xupd d upd vref vdd sky130_fd_pr__pfet_01v8_lvt w=11.22 l=0.35 ad=3.254 as=3.254 pd=23.02 ps=23.02
xupdb db updb vref vdd sky130_fd_pr__pfet_01v8_lvt w=11.22 l=0.35 ad=3.254 as=3.254 pd=23.02 ps=23.02
xdownd d downd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdowndb db downdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* unary cells
.subckt kairn_dacdrv64 ctl en enb d db vref vdd vss
xsel ctl en enb upd updb downd downdb vdd vss kairn_dacsel
xupd d upd vref vdd sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 ad=3.567 as=3.567 pd=25.18 ps=25.18
xupdb db updb vref vdd sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 ad=3.567 as=3.567 pd=25.18 ps=25.18
xdownd d downd vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdowndb db downdb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
.ends

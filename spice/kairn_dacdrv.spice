* kairn dac driver pair
.subckt kairn_dacdrv ctl en enb d db vref vdd vss wup=0.84 wdown=0.42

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

* outputs
* lvt pull-ups from vref, wup set per weight to match the pull-down at tt (see kairn_cdac); the
* nwell stays on vdd because d follows the input up to 1.35 v during track
xupd d upd vref vdd sky130_fd_pr__pfet_01v8_lvt w={wup} l=0.35 ad={wup*0.29} as={wup*0.29} pd={2*(wup+0.29)} ps={2*(wup+0.29)}
xupdb db updb vref vdd sky130_fd_pr__pfet_01v8_lvt w={wup} l=0.35 ad={wup*0.29} as={wup*0.29} pd={2*(wup+0.29)} ps={2*(wup+0.29)}
* pull-downs see the full vdd drive, wdown set per weight to the pull-up's resistance
xdownd d downd vss vss sky130_fd_pr__nfet_01v8 w={wdown} l=0.15 ad={wdown*0.29} as={wdown*0.29} pd={2*(wdown+0.29)} ps={2*(wdown+0.29)}
xdowndb db downdb vss vss sky130_fd_pr__nfet_01v8 w={wdown} l=0.15 ad={wdown*0.29} as={wdown*0.29} pd={2*(wdown+0.29)} ps={2*(wdown+0.29)}

* estimated wire loads, output gates
cwupd upd vss 0.3f
cwupdb updb vss 0.3f
cwdownd downd vss 0.3f
cwdowndb downdb vss 0.3f
.ends

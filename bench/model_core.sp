kairn model parameters from the core: top-plate steps and comparator offset
* Frame 0 samples a zero input, then steps the dac from code 0 to code 255 with the comparator in
* reset; the two top-plate steps give each plate's whole capacitance. The frames after it sample
* dc inputs and make one decision each at code 128; the top-plate difference at the flip is the
* comparator's offset at its pins. The inputs follow a cubic about a centre, 0.9 mV apart there and
* 72 mV out at the ends, so that a large offset is still bracketed. The model bench reads the
* waveforms.
.include spice/kairn_core.spice

* tcycle, ta, tup and frames come from the model bench, which reads the waveforms by them
.param tframe={3*tcycle}
.param tcmp={tcycle/2} tedge=100p
.param tdown={ta+tframe+1n}
* the model bench moves the centre onto a coarse bracket and runs again
.param inputcentre=0
.param inputscale=0.75m inputbend=0.172
.csparam tstop={ta+(frames+1)*tframe+2n}

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
xrref vrefsrc vref sky130_fd_pr__res_generic_po w=2 l=2.02

* input: zero in frame 0, then one step a frame at the frame's start, frame j from the centre
.func sweep(j) {inputcentre + inputscale*j*(1 + inputbend*j*j)}
binp inpsrc 0 v = {vcm} + 0.5*(time < {ta+tframe} ? 0 : sweep(floor((time - {ta})/{tframe}) - {(frames+1)/2}))
binn innsrc 0 v = {vcm} - 0.5*(time < {ta+tframe} ? 0 : sweep(floor((time - {ta})/{tframe}) - {(frames+1)/2}))
xrinp inpsrc vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.18
xrinn innsrc vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.18

* track high in cycles 0 and 1 of each frame
vtrack tracksrc 0 pulse(0 {vdd} {ta} {tedge} {tedge} {2*tcycle-tedge} {tframe})
xbtrack tracksrc 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* comparator clock in the second half of cycle 2, from frame 1 on
vcmpclk cmpclksrc 0 pulse(0 {vdd} {ta+2*tcycle+tcmp} {tedge} {tedge} {tcycle/2-tedge} {tframe})
vwindow windowsrc 0 pwl(0 0 {ta+tframe} 0 {ta+tframe+tedge} {vdd})
xgate cmpclksrc windowsrc 0 0 vdd vdd cmpclk sky130_fd_sc_hd__and2_1

* controls: code 0 then 255 in cycle 2 of frame 0, code 128 (ctl6 and ctl7) after it
vlow lowsrc 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vmid midsrc 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd})
xbctl0 lowsrc 0 0 vdd vdd ctl0 sky130_fd_sc_hd__buf_2
xbctl1 lowsrc 0 0 vdd vdd ctl1 sky130_fd_sc_hd__buf_2
xbctl2 lowsrc 0 0 vdd vdd ctl2 sky130_fd_sc_hd__buf_2
xbctl3 lowsrc 0 0 vdd vdd ctl3 sky130_fd_sc_hd__buf_2
xbctl4 lowsrc 0 0 vdd vdd ctl4 sky130_fd_sc_hd__buf_2
xbctl5 lowsrc 0 0 vdd vdd ctl5 sky130_fd_sc_hd__buf_2
xbctl6 midsrc 0 0 vdd vdd ctl6 sky130_fd_sc_hd__buf_2
xbctl7 midsrc 0 0 vdd vdd ctl7 sky130_fd_sc_hd__buf_2
xbctl8 lowsrc 0 0 vdd vdd ctl8 sky130_fd_sc_hd__buf_2

xcore vinp vinn track cmpclk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd 0 kairn_core

.control
set num_threads=1
set filetype=binary
save v(xcore.topp) v(xcore.topn) v(xcore.cmp_clk_buf) v(cmp) v(inpsrc) v(innsrc)
tran 50p $&tstop
write core.raw v(xcore.topp) v(xcore.topn) v(xcore.cmp_clk_buf) v(cmp) v(inpsrc) v(innsrc)
.endc
.end

kairn dac settling after track release and the unary steps
.include spice/kairn_core.spice

.param tcycle=8.3333n tstart={3*tcycle} tframe={18*tcycle}
.param tctl=1.6n tcmp=4.1667n tearly=0.3n tedge=100p
.param ta={tstart} tb={tstart+tframe}
.csparam vrefcs={vref}

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
xrref vrefsrc vref sky130_fd_pr__res_generic_po w=2 l=2.02

* dc differential input of 0 v through 1 kohm on each side
vinp inpsrc 0 {vcm}
vinn innsrc 0 {vcm}
xrinp inpsrc vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.18
xrinn innsrc vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.18

* track: high in cycles 0 to 2 of every frame, frames of 18 cycles for the holds
vtrack tracksrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {3*tcycle-tedge} {tframe})
xbtrack tracksrc 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* comparator clock held in reset
xbclk 0 0 0 vdd vdd cmpclk sky130_fd_sc_hd__buf_2

* dac control, mid-scale during track, edges 1.6 ns after the clock
* frame a: 128, 192, 160 one cycle each as in the sar, then the same codes held four cycles each
* frame b: 128, 64, 32 likewise
vctl5 ctl5src 0 pwl(0 0
+ {ta+5*tcycle+tctl} 0 {ta+5*tcycle+tctl+tedge} {vdd} {ta+6*tcycle+tctl} {vdd} {ta+6*tcycle+tctl+tedge} 0
+ {ta+14*tcycle+tctl} 0 {ta+14*tcycle+tctl+tedge} {vdd} {ta+18*tcycle+tctl} {vdd} {ta+18*tcycle+tctl+tedge} 0
+ {tb+5*tcycle+tctl} 0 {tb+5*tcycle+tctl+tedge} {vdd} {tb+6*tcycle+tctl} {vdd} {tb+6*tcycle+tctl+tedge} 0
+ {tb+14*tcycle+tctl} 0 {tb+14*tcycle+tctl+tedge} {vdd} {tb+18*tcycle+tctl} {vdd} {tb+18*tcycle+tctl+tedge} 0)
vctl6 ctl6src 0 pwl(0 {vdd}
+ {tb+5*tcycle+tctl} {vdd} {tb+5*tcycle+tctl+tedge} 0 {tb+6*tcycle+tctl} 0 {tb+6*tcycle+tctl+tedge} {vdd}
+ {tb+14*tcycle+tctl} {vdd} {tb+14*tcycle+tctl+tedge} 0 {tb+18*tcycle+tctl} 0 {tb+18*tcycle+tctl+tedge} {vdd})
vctl7 ctl7src 0 pwl(0 {vdd}
+ {tb+4*tcycle+tctl} {vdd} {tb+4*tcycle+tctl+tedge} 0 {tb+6*tcycle+tctl} 0 {tb+6*tcycle+tctl+tedge} {vdd}
+ {tb+10*tcycle+tctl} {vdd} {tb+10*tcycle+tctl+tedge} 0 {tb+18*tcycle+tctl} 0 {tb+18*tcycle+tctl+tedge} {vdd})
vctl8 ctl8src 0 pwl(0 0
+ {ta+4*tcycle+tctl} 0 {ta+4*tcycle+tctl+tedge} {vdd} {ta+5*tcycle+tctl} {vdd} {ta+5*tcycle+tctl+tedge} 0
+ {ta+10*tcycle+tctl} 0 {ta+10*tcycle+tctl+tedge} {vdd} {ta+14*tcycle+tctl} {vdd} {ta+14*tcycle+tctl+tedge} 0)
xbctl0 0 0 0 vdd vdd ctl0 sky130_fd_sc_hd__buf_2
xbctl1 0 0 0 vdd vdd ctl1 sky130_fd_sc_hd__buf_2
xbctl2 0 0 0 vdd vdd ctl2 sky130_fd_sc_hd__buf_2
xbctl3 0 0 0 vdd vdd ctl3 sky130_fd_sc_hd__buf_2
xbctl4 0 0 0 vdd vdd ctl4 sky130_fd_sc_hd__buf_2
xbctl5 ctl5src 0 0 vdd vdd ctl5 sky130_fd_sc_hd__buf_2
xbctl6 ctl6src 0 0 vdd vdd ctl6 sky130_fd_sc_hd__buf_2
xbctl7 ctl7src 0 0 vdd vdd ctl7 sky130_fd_sc_hd__buf_2
xbctl8 ctl8src 0 0 vdd vdd ctl8 sky130_fd_sc_hd__buf_2

xcore vinp vinn track cmpclk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd 0 kairn_core

* top-plate difference at each comparator edge and at the end of each hold
.csparam at128a={ta+3*tcycle+tcmp} at192={ta+4*tcycle+tcmp} at160={ta+5*tcycle+tcmp}
.csparam hold128a={ta+10*tcycle-tearly} hold192={ta+14*tcycle-tearly} hold160={ta+18*tcycle-tearly}
.csparam at128b={tb+3*tcycle+tcmp} at64={tb+4*tcycle+tcmp} at32={tb+5*tcycle+tcmp}
.csparam hold128b={tb+10*tcycle-tearly} hold64={tb+14*tcycle-tearly} hold32={tb+18*tcycle-tearly}

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
tran 50p 326n
let top = v(xcore.topp) - v(xcore.topn)
meas tran fast128a find top at=$&at128a
meas tran fast192 find top at=$&at192
meas tran fast160 find top at=$&at160
meas tran held128a find top at=$&hold128a
meas tran held192 find top at=$&hold192
meas tran held160 find top at=$&hold160
meas tran fast128b find top at=$&at128b
meas tran fast64 find top at=$&at64
meas tran fast32 find top at=$&at32
meas tran held128b find top at=$&hold128b
meas tran held64 find top at=$&hold64
meas tran held32 find top at=$&hold32

* alpha from the settled 64-unit steps of each frame
let alpha = (held192 - held128a + held128b - held64) / vrefcs
let lsb = abs(alpha) * 1.8 / 256
let error128a = abs(fast128a - held128a) / lsb
let error192 = abs(fast192 - held192) / lsb
let error160 = abs(fast160 - held160) / lsb
let error128b = abs(fast128b - held128b) / lsb
let error64 = abs(fast64 - held64) / lsb
let error32 = abs(fast32 - held32) / lsb
compose errors values error128a error192 error160 error128b error64 error32
let settle_error_lsb = vecmax(errors)
print alpha error128a error192 error160 error128b error64 error32
print settle_error_lsb
.endc
.end

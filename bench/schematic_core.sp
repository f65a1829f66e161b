kairn schematic core against the extracted core, sampling gain and one unary step
.include spice/kairn_core.spice

* after a 20 ns hold, two frames of a 25 ns track window and a 40 ns hold; the dac holds
* mid-scale, code 128, until ctl7 falls 20 ns into each hold, code 64
.param tedge=100p thold=20n ttrack=25n tframe=65n tstep=20n tread=2n
.param ta={thold} tb={thold+tframe}
.param vdiff=0.45
.csparam mida={ta+ttrack+tstep-tread} lowa={ta+tframe-tread}
.csparam midb={tb+ttrack+tstep-tread} lowb={tb+tframe-tread}

* supplies and reference, vref through about 50 ohm
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
xrref vrefsrc vref sky130_fd_pr__res_generic_po w=2 l=2.02

* each input through 1 kohm, 0.45 V either side of vcm: vinp high in frame a, low in frame b,
* changed after frame a's last reading
vinp inpsrc 0 pwl(0 {vcm+vdiff} {tb-tread/2} {vcm+vdiff} {tb-tread/2+tedge} {vcm-vdiff})
vinn innsrc 0 pwl(0 {vcm-vdiff} {tb-tread/2} {vcm-vdiff} {tb-tread/2+tedge} {vcm+vdiff})
xrinp inpsrc vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.18
xrinn innsrc vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.18

* track and ctl through kit buffers, the comparator clock held low
vtrack tracksrc 0 pulse(0 {vdd} {ta} {tedge} {tedge} {ttrack-tedge} {tframe})
xbtrack tracksrc 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbclk 0 0 0 vdd vdd cmpclk sky130_fd_sc_hd__buf_2
* ctl7 low from 20 ns into each hold until the next track window, when the drivers are off
vctl7 ctl7src 0 pwl(0 {vdd} {ta+ttrack+tstep} {vdd} {ta+ttrack+tstep+tedge} 0
+ {tb+tstep/10} 0 {tb+tstep/10+tedge} {vdd}
+ {tb+ttrack+tstep} {vdd} {tb+ttrack+tstep+tedge} 0)
xbctl0 0 0 0 vdd vdd ctl0 sky130_fd_sc_hd__buf_2
xbctl1 0 0 0 vdd vdd ctl1 sky130_fd_sc_hd__buf_2
xbctl2 0 0 0 vdd vdd ctl2 sky130_fd_sc_hd__buf_2
xbctl3 0 0 0 vdd vdd ctl3 sky130_fd_sc_hd__buf_2
xbctl4 0 0 0 vdd vdd ctl4 sky130_fd_sc_hd__buf_2
xbctl5 0 0 0 vdd vdd ctl5 sky130_fd_sc_hd__buf_2
xbctl6 vdd 0 0 vdd vdd ctl6 sky130_fd_sc_hd__buf_2
xbctl7 ctl7src 0 0 vdd vdd ctl7 sky130_fd_sc_hd__buf_2
xbctl8 0 0 0 vdd vdd ctl8 sky130_fd_sc_hd__buf_2

xcore vinp vinn track cmpclk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd 0 kairn_core

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
tran 50p 152n
let top = v(xcore.topp) - v(xcore.topn)
meas tran mid_a find top at=$&mida
meas tran low_a find top at=$&lowa
meas tran mid_b find top at=$&midb
meas tran low_b find top at=$&lowb
.endc
.end

KAIRN track bench, full-scale input step and rail inputs
.include spice/kairn_core.spice

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vrefsource refsource 0 {vref}
xrref refsource vref sky130_fd_pr__res_generic_po w=2 l=2.02

* input steps at the first two windows, then both inputs at vss and both at vdd
.param low={vcm - 0.45}
.param high={vcm + 0.45}
vsourcep sourcep 0 pwl(0 {low} 10n {low} 10.1n {high} 60n {high} 60.1n {low}
+ 100n {low} 100.1n 0 150n 0 150.1n {vdd})
vsourcen sourcen 0 pwl(0 {high} 10n {high} 10.1n {low} 60n {low} 60.1n {high}
+ 100n {high} 100.1n 0 150n 0 150.1n {vdd})
xrsourcep sourcep vinp vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xrsourcen sourcen vinn vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* track, 25 ns windows every 50 ns from 10 ns
vtrack trackin 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xbuftrack trackin vss vss vdd vdd track sky130_fd_sc_hd__buf_2

* comparator clock held low, dac control at mid-scale
xbufclk vss vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufctl0 vss vss vss vdd vdd ctl0 sky130_fd_sc_hd__buf_2
xbufctl1 vss vss vss vdd vdd ctl1 sky130_fd_sc_hd__buf_2
xbufctl2 vss vss vss vdd vdd ctl2 sky130_fd_sc_hd__buf_2
xbufctl3 vss vss vss vdd vdd ctl3 sky130_fd_sc_hd__buf_2
xbufctl4 vss vss vss vdd vdd ctl4 sky130_fd_sc_hd__buf_2
xbufctl5 vss vss vss vdd vdd ctl5 sky130_fd_sc_hd__buf_2
xbufctl6 vdd vss vss vdd vdd ctl6 sky130_fd_sc_hd__buf_2
xbufctl7 vdd vss vss vdd vdd ctl7 sky130_fd_sc_hd__buf_2
xbufctl8 vss vss vss vdd vdd ctl8 sky130_fd_sc_hd__buf_2

xcore vinp vinn track cmp_clk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd vss kairn_core

.control
set num_threads=1
save sourcep sourcen xcore.xdac.topgate
save track vdd vinn vinp vss
save xcore.d0 xcore.d1 xcore.d2 xcore.d3 xcore.d4 xcore.d5 xcore.d6 xcore.d7 xcore.d8 xcore.d9
save xcore.db0 xcore.db1 xcore.db2 xcore.db3 xcore.db4 xcore.db5 xcore.db6 xcore.db7 xcore.db8 xcore.db9
save xcore.xbsp.top xcore.xbsp.gate xcore.xbsp.pgate xcore.xbsp.middle xcore.xbsp.release
save xcore.xbsp.bottom xcore.xbsp.reset xcore.xbsp.kick xcore.xbsp.track1 xcore.xbsp.trackin
save xcore.xbsp.track2 xcore.xbsp.track3 xcore.xbsp.kick1 xcore.xbsp.kick2 xcore.xbsp.nreset
save xcore.xbsp.prelease
save xcore.xbsn.top xcore.xbsn.gate xcore.xbsn.pgate xcore.xbsn.middle xcore.xbsn.release
save xcore.xbsn.bottom xcore.xbsn.reset xcore.xbsn.kick xcore.xbsn.track1 xcore.xbsn.trackin
save xcore.xbsn.track2 xcore.xbsn.track3 xcore.xbsn.kick1 xcore.xbsn.kick2 xcore.xbsn.nreset
save xcore.xbsn.prelease

tran 20p 190n

* settling at the first two sampling instants
let half = v(vdd)[0] / 2
let source = v(sourcep) - v(sourcen)
meas tran sample_up when v(xcore.xdac.topgate)=half fall=1
meas tran sample_down when v(xcore.xdac.topgate)=half fall=2
meas tran source_up find source at=sample_up
meas tran source_down find source at=sample_down
let settle = 0
let missing = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  let strip$k = v(xcore.d$k) - v(xcore.db$k)
  let error = -1
  meas tran held_up$k find strip$k at=sample_up
  meas tran held_down$k find strip$k at=sample_down
  let error = max(abs(held_up$k - source_up), abs(held_down$k - source_down))
  let missing = missing + (error < 0)
  let settle = max(settle, error)
end
let settle_lsb = settle / 7.03e-3
if missing = 0
  echo "settle_error_lsb = $&settle_lsb"
end

* every bootstrap net, for the stress figure of the post step, which takes each device's
* terminals from the simulated netlist
set wr_singlescale
set wr_vecnames
set nets = ( v(vdd) v(vss) v(track) v(vinp) v(vinn) v(xcore.d0) v(xcore.d1) v(xcore.d2) v(xcore.d3) )
set nets = ( $nets v(xcore.d4) v(xcore.d5) v(xcore.d6) v(xcore.d7) v(xcore.d8) v(xcore.d9) v(xcore.db0) )
set nets = ( $nets v(xcore.db1) v(xcore.db2) v(xcore.db3) v(xcore.db4) v(xcore.db5) v(xcore.db6) v(xcore.db7) )
set nets = ( $nets v(xcore.db8) v(xcore.db9) v(xcore.xbsp.top) v(xcore.xbsp.gate) v(xcore.xbsp.pgate) )
set nets = ( $nets v(xcore.xbsp.middle) v(xcore.xbsp.release) v(xcore.xbsp.bottom) v(xcore.xbsp.reset) )
set nets = ( $nets v(xcore.xbsp.kick) v(xcore.xbsp.track1) v(xcore.xbsp.trackin) v(xcore.xbsp.track2) )
set nets = ( $nets v(xcore.xbsp.track3) v(xcore.xbsp.kick1) v(xcore.xbsp.kick2) v(xcore.xbsp.nreset) )
set nets = ( $nets v(xcore.xbsp.prelease) v(xcore.xbsn.top) v(xcore.xbsn.gate) v(xcore.xbsn.pgate) v(xcore.xbsn.middle) )
set nets = ( $nets v(xcore.xbsn.release) v(xcore.xbsn.bottom) v(xcore.xbsn.reset) v(xcore.xbsn.kick) )
set nets = ( $nets v(xcore.xbsn.track1) v(xcore.xbsn.trackin) v(xcore.xbsn.track2) v(xcore.xbsn.track3) )
set nets = ( $nets v(xcore.xbsn.kick1) v(xcore.xbsn.kick2) v(xcore.xbsn.nreset) v(xcore.xbsn.prelease) )
wrdata bootstrap_nets.txt $nets
.endc
.end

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
save xcore.xbsp.bottom xcore.xbsp.gate xcore.xbsp.kick xcore.xbsp.kick1 xcore.xbsp.kick2 xcore.xbsp.middle
save xcore.xbsp.nreset xcore.xbsp.pgate xcore.xbsp.prelease xcore.xbsp.release xcore.xbsp.reset xcore.xbsp.top
save xcore.xbsp.track1 xcore.xbsp.track2 xcore.xbsp.track3
save xcore.xbsn.bottom xcore.xbsn.gate xcore.xbsn.kick xcore.xbsn.kick1 xcore.xbsn.kick2 xcore.xbsn.middle
save xcore.xbsn.nreset xcore.xbsn.pgate xcore.xbsn.prelease xcore.xbsn.release xcore.xbsn.reset xcore.xbsn.top
save xcore.xbsn.track1 xcore.xbsn.track2 xcore.xbsn.track3

* bootstrap devices and their terminal pairs
set chain = ( m.xcore.xbsp.xmn1.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmp1.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmn2.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xmp2.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmn3.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmp3.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xmn4.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmp4.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmn5.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xmp5.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmn6.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmp6.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xmnr1.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmnr2.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmpr1.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xmpr2.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmnl1.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmnl2.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xmpl1.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmpl2.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmn1.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmp1.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmn2.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmp2.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmn3.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmp3.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmn4.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmp4.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmn5.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmp5.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmn6.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmp6.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmnr1.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmnr2.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmpr1.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmpr2.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmnl1.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmnl2.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmpl1.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xmpl2.msky130_fd_pr__pfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xcaptrack1.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xcapkick.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xcapkick1.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsp.xcapkick2.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xcaprelease.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xcapreset.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xcaptrack1.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xcapkick.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xcapkick1.msky130_fd_pr__nfet_01v8 )
set chain = ( $chain m.xcore.xbsn.xcapkick2.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xcaprelease.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xcapreset.msky130_fd_pr__nfet_01v8 )
set chainnets = ( v(xcore.xbsp.track1,vss) v(track,vss) v(track,xcore.xbsp.track1) v(xcore.xbsp.track1,vdd) )
set chainnets = ( $chainnets v(track,vdd) v(xcore.xbsp.track2,vss) v(xcore.xbsp.track1,xcore.xbsp.track2) v(xcore.xbsp.track2,vdd) )
set chainnets = ( $chainnets v(xcore.xbsp.track3,vss) v(xcore.xbsp.track2,xcore.xbsp.track3) v(xcore.xbsp.track3,vdd) v(xcore.xbsp.kick,vss) )
set chainnets = ( $chainnets v(xcore.xbsp.track3,xcore.xbsp.kick) v(xcore.xbsp.kick,vdd) v(xcore.xbsp.kick1,vss) v(xcore.xbsp.kick,xcore.xbsp.kick1) )
set chainnets = ( $chainnets v(xcore.xbsp.kick1,vdd) v(xcore.xbsp.kick2,vss) v(xcore.xbsp.kick1,xcore.xbsp.kick2) v(xcore.xbsp.kick2,vdd) )
set chainnets = ( $chainnets v(xcore.xbsp.reset,xcore.xbsp.nreset) v(xcore.xbsp.kick2,xcore.xbsp.nreset) v(xcore.xbsp.kick2,xcore.xbsp.reset) v(vss,xcore.xbsp.nreset) )
set chainnets = ( $chainnets v(xcore.xbsp.track2,xcore.xbsp.nreset) v(xcore.xbsp.reset,vdd) v(xcore.xbsp.track2,xcore.xbsp.reset) v(xcore.xbsp.release,vss) )
set chainnets = ( $chainnets v(xcore.xbsp.track2,xcore.xbsp.release) v(xcore.xbsp.kick,xcore.xbsp.release) v(xcore.xbsp.prelease,vdd) v(xcore.xbsp.track2,xcore.xbsp.prelease) )
set chainnets = ( $chainnets v(xcore.xbsp.release,xcore.xbsp.prelease) v(xcore.xbsp.kick,xcore.xbsp.prelease) v(xcore.xbsn.track1,vss) v(track,vss) )
set chainnets = ( $chainnets v(track,xcore.xbsn.track1) v(xcore.xbsn.track1,vdd) v(track,vdd) v(xcore.xbsn.track2,vss) )
set chainnets = ( $chainnets v(xcore.xbsn.track1,xcore.xbsn.track2) v(xcore.xbsn.track2,vdd) v(xcore.xbsn.track3,vss) v(xcore.xbsn.track2,xcore.xbsn.track3) )
set chainnets = ( $chainnets v(xcore.xbsn.track3,vdd) v(xcore.xbsn.kick,vss) v(xcore.xbsn.track3,xcore.xbsn.kick) v(xcore.xbsn.kick,vdd) )
set chainnets = ( $chainnets v(xcore.xbsn.kick1,vss) v(xcore.xbsn.kick,xcore.xbsn.kick1) v(xcore.xbsn.kick1,vdd) v(xcore.xbsn.kick2,vss) )
set chainnets = ( $chainnets v(xcore.xbsn.kick1,xcore.xbsn.kick2) v(xcore.xbsn.kick2,vdd) v(xcore.xbsn.reset,xcore.xbsn.nreset) v(xcore.xbsn.kick2,xcore.xbsn.nreset) )
set chainnets = ( $chainnets v(xcore.xbsn.kick2,xcore.xbsn.reset) v(vss,xcore.xbsn.nreset) v(xcore.xbsn.track2,xcore.xbsn.nreset) v(xcore.xbsn.reset,vdd) )
set chainnets = ( $chainnets v(xcore.xbsn.track2,xcore.xbsn.reset) v(xcore.xbsn.release,vss) v(xcore.xbsn.track2,xcore.xbsn.release) v(xcore.xbsn.kick,xcore.xbsn.release) )
set chainnets = ( $chainnets v(xcore.xbsn.prelease,vdd) v(xcore.xbsn.track2,xcore.xbsn.prelease) v(xcore.xbsn.release,xcore.xbsn.prelease) v(xcore.xbsn.kick,xcore.xbsn.prelease) )

set boost = ( m.xcore.xbsp.xmcharge.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmboost.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmcharge.msky130_fd_pr__pfet_01v8 )
set boost = ( $boost m.xcore.xbsn.xmboost.msky130_fd_pr__pfet_01v8 )
set boostnets = ( v(vdd,xcore.xbsp.top) v(xcore.xbsp.gate,xcore.xbsp.top) v(xcore.xbsp.gate,vdd) v(xcore.xbsp.pgate,xcore.xbsp.top) )
set boostnets = ( $boostnets v(xcore.xbsp.pgate,xcore.xbsp.gate) v(vdd,xcore.xbsn.top) v(xcore.xbsn.gate,xcore.xbsn.top) v(xcore.xbsn.gate,vdd) )
set boostnets = ( $boostnets v(xcore.xbsn.pgate,xcore.xbsn.top) v(xcore.xbsn.pgate,xcore.xbsn.gate) )

set pulldown = ( m.xcore.xbsp.xmcascode.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmpull.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmhold.msky130_fd_pr__pfet_01v8 )
set pulldown = ( $pulldown m.xcore.xbsn.xmcascode.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmpull.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmhold.msky130_fd_pr__pfet_01v8 )
set pulldown = ( $pulldown m.xcore.xbsp.xcapmiddle.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xcapmiddle.msky130_fd_pr__nfet_01v8 )
set pulldownnets = ( v(xcore.xbsp.gate,xcore.xbsp.middle) v(vdd,xcore.xbsp.middle) v(vdd,xcore.xbsp.gate) v(vss,xcore.xbsp.middle) )
set pulldownnets = ( $pulldownnets v(xcore.xbsp.release,vss) v(xcore.xbsp.release,xcore.xbsp.middle) v(xcore.xbsp.release,vdd) v(xcore.xbsn.gate,xcore.xbsn.middle) )
set pulldownnets = ( $pulldownnets v(vdd,xcore.xbsn.middle) v(vdd,xcore.xbsn.gate) v(vss,xcore.xbsn.middle) v(xcore.xbsn.release,vss) )
set pulldownnets = ( $pulldownnets v(xcore.xbsn.release,xcore.xbsn.middle) v(xcore.xbsn.release,vdd) )

set bottom = ( m.xcore.xbsp.xmreset.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xminput.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmreset.msky130_fd_pr__nfet_01v8 )
set bottom = ( $bottom m.xcore.xbsn.xminput.msky130_fd_pr__nfet_01v8 )
set bottomnets = ( v(xcore.xbsp.bottom,vss) v(xcore.xbsp.reset,vss) v(xcore.xbsp.reset,xcore.xbsp.bottom) v(xcore.xbsp.bottom,vinp) )
set bottomnets = ( $bottomnets v(xcore.xbsp.gate,vinp) v(xcore.xbsp.gate,xcore.xbsp.bottom) v(vss,vinp) v(xcore.xbsn.bottom,vss) )
set bottomnets = ( $bottomnets v(xcore.xbsn.reset,vss) v(xcore.xbsn.reset,xcore.xbsn.bottom) v(xcore.xbsn.bottom,vinn) v(xcore.xbsn.gate,vinn) )
set bottomnets = ( $bottomnets v(xcore.xbsn.gate,xcore.xbsn.bottom) v(vss,vinn) )

set pgate = ( m.xcore.xbsp.xmpoff.msky130_fd_pr__pfet_01v8 m.xcore.xbsp.xmkick.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xmfollow.msky130_fd_pr__nfet_01v8 )
set pgate = ( $pgate m.xcore.xbsn.xmpoff.msky130_fd_pr__pfet_01v8 m.xcore.xbsn.xmkick.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xmfollow.msky130_fd_pr__nfet_01v8 )
set pgatenets = ( v(xcore.xbsp.pgate,vdd) v(xcore.xbsp.kick,vdd) v(xcore.xbsp.kick,xcore.xbsp.pgate) v(xcore.xbsp.pgate,xcore.xbsp.bottom) )
set pgatenets = ( $pgatenets v(xcore.xbsp.kick,xcore.xbsp.bottom) v(vss,xcore.xbsp.bottom) v(xcore.xbsp.gate,xcore.xbsp.bottom) v(xcore.xbsp.gate,xcore.xbsp.pgate) )
set pgatenets = ( $pgatenets v(xcore.xbsn.pgate,vdd) v(xcore.xbsn.kick,vdd) v(xcore.xbsn.kick,xcore.xbsn.pgate) v(xcore.xbsn.pgate,xcore.xbsn.bottom) )
set pgatenets = ( $pgatenets v(xcore.xbsn.kick,xcore.xbsn.bottom) v(vss,xcore.xbsn.bottom) v(xcore.xbsn.gate,xcore.xbsn.bottom) v(xcore.xbsn.gate,xcore.xbsn.pgate) )

set switch = ( m.xcore.xbsp.xms0.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xms1.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xms2.msky130_fd_pr__nfet_01v8 )
set switch = ( $switch m.xcore.xbsp.xms3.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xms4.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xms5.msky130_fd_pr__nfet_01v8 )
set switch = ( $switch m.xcore.xbsp.xms6.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xms7.msky130_fd_pr__nfet_01v8 m.xcore.xbsp.xms8.msky130_fd_pr__nfet_01v8 )
set switch = ( $switch m.xcore.xbsp.xms9.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms0.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms1.msky130_fd_pr__nfet_01v8 )
set switch = ( $switch m.xcore.xbsn.xms2.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms3.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms4.msky130_fd_pr__nfet_01v8 )
set switch = ( $switch m.xcore.xbsn.xms5.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms6.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms7.msky130_fd_pr__nfet_01v8 )
set switch = ( $switch m.xcore.xbsn.xms8.msky130_fd_pr__nfet_01v8 m.xcore.xbsn.xms9.msky130_fd_pr__nfet_01v8 )
set switchnets = ( v(xcore.d0,vinp) v(xcore.xbsp.gate,vinp) v(xcore.xbsp.gate,xcore.d0) v(vss,vinp) )
set switchnets = ( $switchnets v(xcore.d1,vinp) v(xcore.xbsp.gate,xcore.d1) v(xcore.d2,vinp) v(xcore.xbsp.gate,xcore.d2) )
set switchnets = ( $switchnets v(xcore.d3,vinp) v(xcore.xbsp.gate,xcore.d3) v(xcore.d4,vinp) v(xcore.xbsp.gate,xcore.d4) )
set switchnets = ( $switchnets v(xcore.d5,vinp) v(xcore.xbsp.gate,xcore.d5) v(xcore.d6,vinp) v(xcore.xbsp.gate,xcore.d6) )
set switchnets = ( $switchnets v(xcore.d7,vinp) v(xcore.xbsp.gate,xcore.d7) v(xcore.d8,vinp) v(xcore.xbsp.gate,xcore.d8) )
set switchnets = ( $switchnets v(xcore.d9,vinp) v(xcore.xbsp.gate,xcore.d9) v(xcore.db0,vinn) v(xcore.xbsn.gate,vinn) )
set switchnets = ( $switchnets v(xcore.xbsn.gate,xcore.db0) v(vss,vinn) v(xcore.db1,vinn) v(xcore.xbsn.gate,xcore.db1) )
set switchnets = ( $switchnets v(xcore.db2,vinn) v(xcore.xbsn.gate,xcore.db2) v(xcore.db3,vinn) v(xcore.xbsn.gate,xcore.db3) )
set switchnets = ( $switchnets v(xcore.db4,vinn) v(xcore.xbsn.gate,xcore.db4) v(xcore.db5,vinn) v(xcore.xbsn.gate,xcore.db5) )
set switchnets = ( $switchnets v(xcore.db6,vinn) v(xcore.xbsn.gate,xcore.db6) v(xcore.db7,vinn) v(xcore.xbsn.gate,xcore.db7) )
set switchnets = ( $switchnets v(xcore.db8,vinn) v(xcore.xbsn.gate,xcore.db8) v(xcore.db9,vinn) v(xcore.xbsn.gate,xcore.db9) )

foreach device $chain $boost $pulldown $bottom $pgate $switch
  save @{$device}[vds] @{$device}[vgs] @{$device}[vbs]
end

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

* stress on every bootstrap device
* The operating point catches a device wired other than listed, and the terminal pairs
* add the drop across the diffusion resistance that the operating point leaves out.
let worst = 0
let missing = 0
let classmax = 0
foreach device $chain
  let across = -1
  let across = max(max(vecmax(abs(@{$device}[vds])), vecmax(abs(@{$device}[vgs]))), max(vecmax(abs(@{$device}[vgs] - @{$device}[vds])), vecmax(abs(@{$device}[vbs]))))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
foreach pair $chainnets
  let across = -1
  let across = vecmax(abs($pair))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
echo "largest voltage, phase logic: $&classmax V"
let worst = max(worst, classmax)

let classmax = 0
foreach device $boost
  let across = -1
  let across = max(max(vecmax(abs(@{$device}[vds])), vecmax(abs(@{$device}[vgs]))), max(vecmax(abs(@{$device}[vgs] - @{$device}[vds])), vecmax(abs(@{$device}[vbs]))))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
foreach pair $boostnets
  let across = -1
  let across = vecmax(abs($pair))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
echo "largest voltage, boost pmos and recharge: $&classmax V"
let worst = max(worst, classmax)

let classmax = 0
foreach device $pulldown
  let across = -1
  let across = max(max(vecmax(abs(@{$device}[vds])), vecmax(abs(@{$device}[vgs]))), max(vecmax(abs(@{$device}[vgs] - @{$device}[vds])), vecmax(abs(@{$device}[vbs]))))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
foreach pair $pulldownnets
  let across = -1
  let across = vecmax(abs($pair))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
echo "largest voltage, gate pull-down: $&classmax V"
let worst = max(worst, classmax)

let classmax = 0
foreach device $bottom
  let across = -1
  let across = max(max(vecmax(abs(@{$device}[vds])), vecmax(abs(@{$device}[vgs]))), max(vecmax(abs(@{$device}[vgs] - @{$device}[vds])), vecmax(abs(@{$device}[vbs]))))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
foreach pair $bottomnets
  let across = -1
  let across = vecmax(abs($pair))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
echo "largest voltage, bottom plate: $&classmax V"
let worst = max(worst, classmax)

let classmax = 0
foreach device $pgate
  let across = -1
  let across = max(max(vecmax(abs(@{$device}[vds])), vecmax(abs(@{$device}[vgs]))), max(vecmax(abs(@{$device}[vgs] - @{$device}[vds])), vecmax(abs(@{$device}[vbs]))))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
foreach pair $pgatenets
  let across = -1
  let across = vecmax(abs($pair))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
echo "largest voltage, boost pmos gate: $&classmax V"
let worst = max(worst, classmax)

let classmax = 0
foreach device $switch
  let across = -1
  let across = max(max(vecmax(abs(@{$device}[vds])), vecmax(abs(@{$device}[vgs]))), max(vecmax(abs(@{$device}[vgs] - @{$device}[vds])), vecmax(abs(@{$device}[vbs]))))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
foreach pair $switchnets
  let across = -1
  let across = vecmax(abs($pair))
  let missing = missing + (across < 0)
  let classmax = max(classmax, across)
end
echo "largest voltage, switch segments: $&classmax V"
let worst = max(worst, classmax)
if missing = 0
  echo "stress_v = $&worst"
end
.endc
.end

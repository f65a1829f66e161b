KAIRN comparator cell, 7 mV decisions from charge held on the top-plate capacitance

.param period=8.333n
.param half={period/2}
.param vtop=0.55
* half the 7 mV difference, held at each input
.param split=3.5m

vsupply vdd 0 {vdd}
vreference ref 0 {vref}

* clocks through kit buffers
vsys sysraw 0 pulse(0 {vdd} 0 80p 80p {half-80p} {period})
xbufsys sysraw 0 0 vdd vdd sys sky130_fd_sc_hd__buf_2
vclk clkraw 0 pulse(0 {vdd} {half} 80p 80p {half-80p} {period})
xbufclk clkraw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpre preraw 0 pulse(0 {vdd} 0.2n 80p 80p 3.2n {period})
xbufpre preraw 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2

* precharge levels, 7 mV apart with the sign swapped every period so that every decision flips cmp
vlevelp levelp 0 pwl(0 {vtop+split} 0.1n {vtop+split} 0.15n {vtop+split}
+ {period+0.1n} {vtop+split} {period+0.15n} {vtop-split}
+ {2*period+0.1n} {vtop-split} {2*period+0.15n} {vtop+split}
+ {3*period+0.1n} {vtop+split} {3*period+0.15n} {vtop-split}
+ {4*period+0.1n} {vtop-split} {4*period+0.15n} {vtop+split}
+ {5*period+0.1n} {vtop+split} {5*period+0.15n} {vtop-split}) r=0
vleveln leveln 0 pwl(0 {vtop-split} 0.1n {vtop-split} 0.15n {vtop-split}
+ {period+0.1n} {vtop-split} {period+0.15n} {vtop+split}
+ {2*period+0.1n} {vtop+split} {2*period+0.15n} {vtop-split}
+ {3*period+0.1n} {vtop-split} {3*period+0.15n} {vtop+split}
+ {4*period+0.1n} {vtop+split} {4*period+0.15n} {vtop-split}
+ {5*period+0.1n} {vtop-split} {5*period+0.15n} {vtop+split}) r=0

* top plates as in the core bench, about 73 fF a side
xweightp ref inp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xweightn ref inn sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xrestp inp 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xrestn inn 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15

* top-plate precharge, open 0.7 ns before the clock edge
* wide enough to settle 7 mV of sign change within the precharge at ss_cold
xprep inp pre levelp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren inn pre leveln 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut inp inn clk cmp vdd 0 kairn_comparator

* capture flip-flop as in the logic
xcapture sys cmp 0 0 vdd vdd captured sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save clk cmp vdd inp inn
tran 5p 46.1n 0 5p

* decisions 1 to 4, each against the opposite previous state
* a crossing measure that misses keeps its old value, so each delay is the time integral of a 0/1
* level over a fixed window; a decision that never comes reads as the whole window
let period = 8.333e-9
let vmid = v(vdd)[0]/2
let clklow = v(clk) lt vmid
let cmplow = v(cmp) lt vmid
let cmphigh = v(cmp) gt vmid
let k = 1
while k le 4
  let edge = (k+0.5)*period
  let sign = 2*(k%2 eq 0)-1
  let lead = edge-0.3e-9
  let clkend = edge+1.5e-9
  let cmpend = edge+4.1e-9
  meas tran clkdelay integ clklow from=$&lead to=$&clkend
  if sign gt 0
    meas tran cmpdelay integ cmplow from=$&lead to=$&cmpend
  else
    meas tran cmpdelay integ cmphigh from=$&lead to=$&cmpend
  end
  meas tran heldp find v(inp) at=$&lead
  meas tran heldn find v(inn) at=$&lead
  let decision = cmpdelay-clkdelay
  let applied = abs(heldp-heldn)
  if k eq 1
    let resolve = decision
    let least = applied
  end
  if decision gt resolve
    let resolve = decision
  end
  if applied lt least
    let least = applied
  end
  let k = k+1
end
let resolve_ns = resolve*1e9
let input_mv = least*1e3
print resolve_ns
print input_mv
.endc

.end

KAIRN comparator, 7 mV decisions through the DAC capacitance

.include spice/kairn_core.spice

.param period=8.333n
.param half={period/2}
.param vtop=0.55
* 7.0 mV across inp and inn at the ss corners once the comparator's own input capacitance is added
.param step=5.35m

vsupply vdd 0 {vdd}
vtopcm topcm 0 {vtop}

* clocks through kit buffers
vsys sysraw 0 pulse(0 {vdd} 0 80p 80p {half-80p} {period})
xbufsys sysraw 0 0 vdd vdd sys sky130_fd_sc_hd__buf_2
vclk clkraw 0 pulse(0 {vdd} {half} 80p 80p {half-80p} {period})
xbufclk clkraw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpre preraw 0 pulse(0 {vdd} 0.2n 80p 80p 1.7n {period})
xbufpre preraw 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2

* dac weight drive, alternating +7 mV and -7 mV so that every decision flips cmp
vdrvp drvp 0 pwl(0 {vref-step} 0.5n {vref-step} 0.6n {vref} 2.5n {vref} 2.6n {vref+step}
+ {period+0.5n} {vref+step} {period+0.6n} {vref} {period+2.5n} {vref} {period+2.6n} {vref-step}
+ {2*period} {vref-step}) r=0
vdrvn drvn 0 pwl(0 {vref+step} 0.5n {vref+step} 0.6n {vref} 2.5n {vref} 2.6n {vref-step}
+ {period+0.5n} {vref-step} {period+0.6n} {vref} {period+2.5n} {vref} {period+2.6n} {vref+step}
+ {2*period} {vref+step}) r=0

* switched weight and the rest of the top plate, about 73 fF a side
xweightp drvp inp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xweightn drvn inn sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xrestp inp 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
xrestn inn 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15

* top-plate precharge
xprep inp pre topcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpren inn pre topcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut inp inn clk cmp vdd 0 kairn_comparator

* capture flip-flop as in the logic
xcapture sys cmp 0 0 vdd vdd captured sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save clk cmp vdd inp inn
tran 5p 46.1n 0 5p

* decisions 1 to 4, each against the opposite previous state
* crossings come from integrating a 0/1 level over a fixed window, since a crossing measure that
* misses keeps its old value; a decision that never comes reads as the whole window
let period = 8.333e-9
let vmid = v(vdd)[0]/2
let clklow = v(clk) lt vmid
let cmplow = v(cmp) lt vmid
let cmphigh = v(cmp) gt vmid
let pindiff = v(inp) - v(inn)
let k = 1
while k le 4
  let edge = (k+0.5)*period
  let sign = 2*(k%2 eq 0)-1
  let lead = edge-0.3e-9
  let clkend = edge+1.5e-9
  let cmpend = edge+4.1e-9
  let sample = edge+period-20e-12
  meas tran clkdelay integ clklow from=$&lead to=$&clkend
  if sign gt 0
    meas tran cmpdelay integ cmplow from=$&lead to=$&cmpend
  else
    meas tran cmpdelay integ cmphigh from=$&lead to=$&cmpend
  end
  meas tran held find v(cmp) at=$&sample
  let before = lead+clkdelay-20e-12
  meas tran pins find pindiff at=$&before
  let decision = cmpdelay-clkdelay
  let error = 100*abs((sign gt 0)*v(vdd)[0]-held)/v(vdd)[0]
  if k eq 1
    let resolve = decision
    let hold = error
    let smallest = abs(pins)
  end
  if abs(pins) lt smallest
    let smallest = abs(pins)
  end
  if decision gt resolve
    let resolve = decision
  end
  if error gt hold
    let hold = error
  end
  let k = k+1
end
let resolve_ns = resolve*1e9
let hold_error_pct = hold
let input_mv = smallest*1e3
print resolve_ns
print hold_error_pct
print input_mv
.endc

.end

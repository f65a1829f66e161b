KAIRN comparator offset, input bisected to the decision's flip
* One decision a run: the top plates are precharged, the drive steps through the DAC capacitance,
* the clock edge comes and cmp is read 2.5 ns later. The drive is halved toward the flip, and the
* offset is the differential at the pins 20 ps before the edge, midway in the last bracket.

.param vtop=0.55
.param drive=0
.csparam tread=5.5n tstop=6n
.csparam vddcs={vdd}

vsupply vdd 0 {vdd}
vtopcm topcm 0 {vtop}

* clock and precharge through kit buffers
vclk clkraw 0 pwl(0 0 2.9n 0 2.98n {vdd})
xbufclk clkraw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vpre preraw 0 pwl(0 {vdd} 1.2n {vdd} 1.28n 0)
xbufpre preraw 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2

* drive steps after the precharge, half on each side
vdrvp drvp 0 pwl(0 {vref} 1.5n {vref} 1.6n {vref+drive/2})
vdrvn drvn 0 pwl(0 {vref} 1.5n {vref} 1.6n {vref-drive/2})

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
xcapture clk cmp 0 0 vdd vdd captured sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
let vmid = vddcs/2
* drive bracket of 120 mV, about 50 mV at the pins, and 14 halvings to 7 uV of drive
let low = -0.06
let high = 0.06
let pinslow = 0
let pinshigh = 0
let bracket = 1
let n = 0
while n le 15
  if n eq 0
    let trial = low
  end
  if n eq 1
    let trial = high
  end
  if n gt 1
    let trial = (low+high)/2
  end
  alterparam drive = $&trial
  reset
  save v(inp) v(inn) v(cmp) v(clk)
  tran 5p $&tstop
  let edge = -1
  meas tran edge when v(clk)=$&vmid rise=1
  if edge lt 0
    let bracket = 0
    let edge = 3e-9
  end
  let before = edge-20e-12
  let pindiff = v(inp) - v(inn)
  meas tran pins find pindiff at=$&before
  meas tran decided find v(cmp) at=$&tread
  let up = decided gt vmid
  if n eq 0
    let pinslow = pins
    if up
      let bracket = 0
    end
  end
  if n eq 1
    let pinshigh = pins
    if up eq 0
      let bracket = 0
    end
  end
  if n gt 1
    if up
      let high = trial
      let pinshigh = pins
    else
      let low = trial
      let pinslow = pins
    end
  end
  destroy all
  let n = n+1
end
* a bracket that does not hold, or a clock edge not found, prints no figure
if bracket eq 1
  let offset_mv = (pinslow+pinshigh)/2*1e3
  let resolution_mv = abs(pinshigh-pinslow)*1e3
  print resolution_mv
  print offset_mv
else
  echo "offset: the decision did not flip inside the drive bracket"
end
.endc

.end

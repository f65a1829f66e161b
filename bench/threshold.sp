kairn decision threshold at the ends of the range, whole core
* The comparator's clock edge draws a common-mode charge out of both top plates. Near full scale
* one side's bottom plates hang on the drivers' pull-ups and the other's on their pull-downs, so
* unequal driver resistance turns that common-mode kick into a differential error at the decision.
* Two short conversions run with their controls forced: frame a tries 254 and then 253 on an input
* just above the 252/253 level, frame b tries 2 and then 3 on an input just below the 2/3 level.
* The first six trials of a full conversion are left out to keep each run short: they end with the
* same bottom-plate states, and the comparator is reset between decisions. The input of each frame
* is moved by bisection until the last decision flips; the top-plate difference at that point, in
* top-plate LSB, is the threshold error.
.include spice/kairn_core.spice

.param tcycle=8.3333n tframe={6*tcycle}
.param tctl=1.6n tcmp=4.1667n tedge=100p
.param ta=2n tb={ta+tframe}
.param level={1.8*253/256-0.9}
.csparam tstop={tb+tframe}
* the two trials (cycles 3 and 4) of each frame; the decision is read in the reset half of cycle 5,
* which the latch holds
.csparam edge6a={ta+3*tcycle+tcmp} edge7a={ta+4*tcycle+tcmp} reada={ta+5*tcycle+1n}
.csparam edge7b={tb+4*tcycle+tcmp} readb={tb+5*tcycle+1n}
.csparam level={level}
.csparam vddcs={vdd}

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
xrref vrefsrc vref sky130_fd_pr__res_generic_po w=2 l=2.02

* input: frame a at +offa about +level, frame b at -offb about -level; offa and offb are set by
* the bisection below through the two dc sources
voffa offa 0 0
voffb offb 0 0
binp inpsrc 0 v = {vcm} + 0.5*(time < {tb-2n} ? v(offa) : -v(offb))
binn innsrc 0 v = {vcm} - 0.5*(time < {tb-2n} ? v(offa) : -v(offb))
xrinp inpsrc vinp 0 sky130_fd_pr__res_high_po_1p41 l=3.18
xrinn innsrc vinn 0 sky130_fd_pr__res_high_po_1p41 l=3.18

* track high in cycles 0 to 2 of each frame
vtrack tracksrc 0 pulse(0 {vdd} {ta} {tedge} {tedge} {3*tcycle-tedge} {tframe})
xbtrack tracksrc 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* comparator clock in the second half of cycles 3 and 4, reset elsewhere
vcmpclk cmpclksrc 0 pulse(0 {vdd} {ta+tcmp} {tedge} {tedge} {tcycle/2-tedge} {tcycle})
vwindow windowsrc 0 pulse(0 {vdd} {ta+3*tcycle} {tedge} {tedge} {2*tcycle-tedge} {tframe})
xgate cmpclksrc windowsrc 0 0 vdd vdd cmpclk sky130_fd_sc_hd__and2_1

* forced controls, 1.6 ns after each cycle's start, mid-scale (128: ctl6 and ctl7) outside the trials
* frame a: 254 (all but ctl0) in cycle 3, 253 (all but ctl1) in cycle 4
* frame b: 2 (ctl1) in cycle 3, 3 (ctl0 and ctl1) in cycle 4
.param t3a={ta+3*tcycle+tctl} t4a={ta+4*tcycle+tctl} t5a={ta+5*tcycle+tctl}
.param t3b={tb+3*tcycle+tctl} t4b={tb+4*tcycle+tctl} t5b={tb+5*tcycle+tctl}
vctl0 ctl0src 0 pwl(0 0 {t4a} 0 {t4a+tedge} {vdd} {t5a} {vdd} {t5a+tedge} 0
+ {t4b} 0 {t4b+tedge} {vdd} {t5b} {vdd} {t5b+tedge} 0)
vctl1 ctl1src 0 pwl(0 0 {t3a} 0 {t3a+tedge} {vdd} {t4a} {vdd} {t4a+tedge} 0
+ {t3b} 0 {t3b+tedge} {vdd} {t5b} {vdd} {t5b+tedge} 0)
vctl2 ctl2src 0 pwl(0 0 {t3a} 0 {t3a+tedge} {vdd} {t5a} {vdd} {t5a+tedge} 0)
vctl3 ctl3src 0 pwl(0 0 {t3a} 0 {t3a+tedge} {vdd} {t5a} {vdd} {t5a+tedge} 0)
vctl4 ctl4src 0 pwl(0 0 {t3a} 0 {t3a+tedge} {vdd} {t5a} {vdd} {t5a+tedge} 0)
vctl5 ctl5src 0 pwl(0 0 {t3a} 0 {t3a+tedge} {vdd} {t5a} {vdd} {t5a+tedge} 0)
vctl6 ctl6src 0 pwl(0 {vdd} {t3b} {vdd} {t3b+tedge} 0 {t5b} 0 {t5b+tedge} {vdd})
vctl7 ctl7src 0 pwl(0 {vdd} {t3b} {vdd} {t3b+tedge} 0 {t5b} 0 {t5b+tedge} {vdd})
vctl8 ctl8src 0 pwl(0 0 {t3a} 0 {t3a+tedge} {vdd} {t5a} {vdd} {t5a+tedge} 0)
xbctl0 ctl0src 0 0 vdd vdd ctl0 sky130_fd_sc_hd__buf_2
xbctl1 ctl1src 0 0 vdd vdd ctl1 sky130_fd_sc_hd__buf_2
xbctl2 ctl2src 0 0 vdd vdd ctl2 sky130_fd_sc_hd__buf_2
xbctl3 ctl3src 0 0 vdd vdd ctl3 sky130_fd_sc_hd__buf_2
xbctl4 ctl4src 0 0 vdd vdd ctl4 sky130_fd_sc_hd__buf_2
xbctl5 ctl5src 0 0 vdd vdd ctl5 sky130_fd_sc_hd__buf_2
xbctl6 ctl6src 0 0 vdd vdd ctl6 sky130_fd_sc_hd__buf_2
xbctl7 ctl7src 0 0 vdd vdd ctl7 sky130_fd_sc_hd__buf_2
xbctl8 ctl8src 0 0 vdd vdd ctl8 sky130_fd_sc_hd__buf_2

xcore vinp vinn track cmpclk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd 0 kairn_core

.control
set num_threads=1
let vmid = vddcs/2
* offsets of the differential input from the trial level, volts; frame a keeps its last bit (cmp
* high) above the level, frame b drops it (cmp low) below -level. 64 mV either side is 38 mV at the
* top plates with alpha near 0.6, room for a comparator offset beyond the comparator_offset row's
* 29 mV under mismatch; 24 mV left two of eight mismatch samples outside the search
let offlo = -0.064
let offhi = 0.064
let loa = offlo
let hia = offhi
let lob = offlo
let hib = offhi
* residues at the bracket ends, for the figure
let rloa = 0
let rhia = 0
let rlob = 0
let rhib = 0
let lsbtop = 0
let bracket = 1
* two runs at the bracket ends, then nine halvings: 128 mV / 512, 0.25 mV of input
let n = 0
while n le 10
  if n eq 0
    let ta0 = level + loa
    let tb0 = level + lob
  end
  if n eq 1
    let ta0 = level + hia
    let tb0 = level + hib
  end
  if n gt 1
    let ta0 = level + (loa+hia)/2
    let tb0 = level + (lob+hib)/2
  end
  alter voffa dc = ta0
  alter voffb dc = tb0
  save v(xcore.topp) v(xcore.topn) v(cmp)
  tran 50p $&tstop
  let top = v(xcore.topp) - v(xcore.topn)
  meas tran r6a find top at=$&edge6a
  meas tran r7a find top at=$&edge7a
  meas tran qa find v(cmp) at=$&reada
  meas tran r7b find top at=$&edge7b
  meas tran qb find v(cmp) at=$&readb
  let keepa = qa gt vmid
  let dropb = qb lt vmid
  if n eq 0
    let lsbtop = abs(r6a - r7a)
    let rloa = r7a
    let rlob = r7b
    if keepa
      let bracket = 0
    end
    if dropb
      let bracket = 0
    end
  end
  if n eq 1
    let rhia = r7a
    let rhib = r7b
    if keepa eq 0
      let bracket = 0
    end
    if dropb eq 0
      let bracket = 0
    end
  end
  if n gt 1
    if keepa
      let hia = (loa+hia)/2
      let rhia = r7a
    else
      let loa = (loa+hia)/2
      let rloa = r7a
    end
    if dropb
      let hib = (lob+hib)/2
      let rhib = r7b
    else
      let lob = (lob+hib)/2
      let rlob = r7b
    end
  end
  destroy all
  let n = n + 1
end
* threshold residue: midpoint of the last bracket, as a share of one top-plate LSB
let erra = abs(rloa + rhia) / 2 / lsbtop
let errb = abs(rlob + rhib) / 2 / lsbtop
let threshold_error_lsb = erra
if errb gt erra
  let threshold_error_lsb = errb
end
* a bracket that does not hold leaves the threshold outside the search: report it as unmeasured
if bracket eq 0
  echo "threshold: the last decision did not flip inside +-64 mV of input"
  let threshold_error_lsb = 99
end
* the comparator's offset moves both ends alike, the kick's differential error moves them apart
let kick_lsb = abs((rloa + rhia) / 2 - (rlob + rhib) / 2) / 2 / lsbtop
if bracket eq 0
  let kick_lsb = 99
end
let lsb_top_mv = lsbtop*1000
* signed residues at the flip, top-plate mV: positive when the decision needs topp above topn
let shifta_mv = (rloa + rhia) / 2 * 1000
let shiftb_mv = (rlob + rhib) / 2 * 1000
print lsb_top_mv erra errb shifta_mv shiftb_mv
print threshold_error_lsb
print kick_lsb
.endc
.end

kairn model parameters from the sampling network: held samples of a coherent sine
* The sine is held on the top plates with the dac at mid-scale and the comparator in reset. The
* model bench runs the deck for each part of each of its records and sets the tone (frequency,
* amplitude as the differential peak, phase in degrees), the sample period tsample, the track time
* ttrack and the run length in conversions. It fits the held samples of one record against the input and its slope at each
* track edge, and judges the fit on another.
.include spice/kairn_core.spice

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vrefsource refsource 0 {vref}
xrref refsource vref sky130_fd_pr__res_generic_po w=2 l=2.02

* input through the source resistors
vsourcep sourcep 0 sin({vcm} {amplitude/2} {frequency} 0 0 {phase})
vsourcen sourcen 0 sin({vcm} {-amplitude/2} {frequency} 0 0 {phase})
xrsourcep sourcep vinp vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xrsourcen sourcen vinn vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* track high at the start of each sample period
vtrack trackin 0 pulse(0 {vdd} 0 100p 100p {ttrack-100p} {tsample})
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

.csparam tstop={conversions*tsample}

* reltol is tightened from the header's 1e-4 because the check record's third harmonic is only a
* few microvolts, and at 1e-4 its simulated level is off by more than 2 dB
.control
set num_threads=1
set filetype=binary
option reltol=1e-6
save v(xcore.topp) v(xcore.topn)
tran 1n $&tstop 0 1n
write sampling.raw v(xcore.topp) v(xcore.topn)
.endc
.end

* two bootstrap devices and a capacitor, in the form of an extracted netlist
.subckt kairn_bootstrap vin track out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 vdd vss
X0 out0 gate vin vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 gate pgate top top sky130_fd_pr__pfet_01v8 ad=0.97 pd=7.3 as=0.97 ps=7.3 w=3.36 l=0.15
X2 top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8
C0 gate vss 1.2e-15
.ends

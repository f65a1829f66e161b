* kairn analog core
.subckt kairn_core vinp vinn track cmp_clk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd vss

* sampling switches
xbsp vinp track d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vss kairn_bootstrap
xbsn vinn track db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 vdd vss kairn_bootstrap

* dac
xdac topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 track vref vdd vss kairn_cdac

* comparator clock delay
* cmp_clk is held back about 0.4 ns so that the dac settles into the decision cycle's spare time
* long-channel stages, about 0.15 ns each at tt
xcd1p cmp_clk_d1 cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1n cmp_clk_d1 cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2p cmp_clk_d2 cmp_clk_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2n cmp_clk_d2 cmp_clk_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator clock buffer, fan-out of three per stage into the comparator's clock input
xcb1p cmp_clk_b1 cmp_clk_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1n cmp_clk_b1 cmp_clk_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb2p cmp_clk_buf cmp_clk_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcb2n cmp_clk_buf cmp_clk_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.58 ps=4.58

* comparator, inp on topn so that cmp high keeps the trial bit
xcmp topn topp cmp_clk_buf cmp vdd vss kairn_comparator

* wire loads, estimates
ctopp topp vss 1.0f $ top plate to the comparator, 15 um of met2
ctopn topn vss 1.0f $ top plate to the comparator, 15 um of met2
cclk cmp_clk_buf vss 2.0f $ comparator clock, 20 um
ccmp cmp vss 2.0f $ cmp to the logic edge, 20 um
ctrack track vss 3.0f $ track to both switches and the dac, 30 um
* ctl from the logic edge to the dac array's pins, 15 um each; the routing inside the array is
* estimated in kairn_cdac
cctl0 ctl0 vss 1.5f
cctl1 ctl1 vss 1.5f
cctl2 ctl2 vss 1.5f
cctl3 ctl3 vss 1.5f
cctl4 ctl4 vss 1.5f
cctl5 ctl5 vss 1.5f
cctl6 ctl6 vss 1.5f
cctl7 ctl7 vss 1.5f
cctl8 ctl8 vss 1.5f
.ends

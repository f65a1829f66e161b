* core with each drawn block placed as in kairn_core
.subckt core vinp vinn track cmp_clk ctl0 cmp vref vdd vss
xbsp vinp track d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vss kairn_bootstrap
xbsn vinn track db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ vdd vss kairn_bootstrap
xdac topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ctl0 track vref vdd vss kairn_cdac
xcd1p cmp_clk_d1 cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
xcmp topn topp cmp_clk_d1 cmp vdd vss kairn_comparator
ctopp topp vss 1.0f
.ends

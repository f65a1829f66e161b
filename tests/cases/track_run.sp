* the core and its instance, in the form of a track bench's run deck
.subckt kairn_core vinp vinn track cmp_clk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd vss
xbsp vinp track d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vss kairn_bootstrap
xbsn vinn track db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 vdd vss kairn_bootstrap
.ends
xcore vinp vinn track cmp_clk ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 cmp vref vdd vss
+ kairn_core

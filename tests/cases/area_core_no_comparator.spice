* core whose comparator is missing
.subckt core vinp vinn track vref vdd vss
xbsp vinp track d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd vss kairn_bootstrap
xbsn vinn track db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 vdd vss kairn_bootstrap
xdac topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ track vref vdd vss kairn_cdac
.ends

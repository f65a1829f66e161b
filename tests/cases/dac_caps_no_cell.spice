* test netlist
.subckt kairn_other topp d0 vss
c0 topp d0 99f
.ends

kairn_cdac cell bench, top-plate settling after the unary steps

.param tcycle=8.3333n tframe={8*tcycle} ta=5n tb={ta+tframe}
.param tctl=1.6n tsettle=2.5n tedge=100p
.csparam vrefcs={vref}

* supplies, reference through 50 ohm
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
xrref vrefsrc vref sky130_fd_pr__res_generic_po w=2 l=2.02
vcm vcm 0 {vcm}

* track high in cycles 0 to 2 of each frame
vtrack tracksrc 0 pulse(0 {vdd} {ta} {tedge} {tedge} {3*tcycle-tedge} {tframe})
xbtrack tracksrc 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* mid-scale (t1 and t2) from track release, then frame a steps to 192 (t3) and frame b to 64, held
* three cycles
vctl7 ctl7src 0 pwl(0 {vdd} {tb+4*tcycle+tctl} {vdd} {tb+4*tcycle+tctl+tedge} 0
+ {tb+7*tcycle+tctl} 0 {tb+7*tcycle+tctl+tedge} {vdd})
vctl8 ctl8src 0 pwl(0 0 {ta+4*tcycle+tctl} 0 {ta+4*tcycle+tctl+tedge} {vdd}
+ {ta+7*tcycle+tctl} {vdd} {ta+7*tcycle+tctl+tedge} 0)
xbctl0 0 0 0 vdd vdd ctl0 sky130_fd_sc_hd__buf_2
xbctl1 0 0 0 vdd vdd ctl1 sky130_fd_sc_hd__buf_2
xbctl2 0 0 0 vdd vdd ctl2 sky130_fd_sc_hd__buf_2
xbctl3 0 0 0 vdd vdd ctl3 sky130_fd_sc_hd__buf_2
xbctl4 0 0 0 vdd vdd ctl4 sky130_fd_sc_hd__buf_2
xbctl5 0 0 0 vdd vdd ctl5 sky130_fd_sc_hd__buf_2
xbctl6 vdd 0 0 vdd vdd ctl6 sky130_fd_sc_hd__buf_2
xbctl7 ctl7src 0 0 vdd vdd ctl7 sky130_fd_sc_hd__buf_2
xbctl8 ctl8src 0 0 vdd vdd ctl8 sky130_fd_sc_hd__buf_2

* bottom plates follow vcm during track through plain kit switches, as the bootstrap segments would
xsd0 vcm track d0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd1 vcm track d1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2 vcm track d2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3 vcm track d3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd4 vcm track d4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd5 vcm track d5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd6 vcm track d6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd7 vcm track d7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd8 vcm track d8 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd9 vcm track d9 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb0 vcm track db0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb1 vcm track db1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb2 vcm track db2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb3 vcm track db3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb4 vcm track db4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb5 vcm track db5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb6 vcm track db6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb7 vcm track db7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb8 vcm track db8 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb9 vcm track db9 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator input pair in reset as the top plates' load, inp on topn
xinpa 0 topn 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinpb 0 topn 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinpc 0 topn 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinpd 0 topn 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinna 0 topp 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinnb 0 topp 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinnc 0 topp 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinnd 0 topp 0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

xdut topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 track vref vdd 0 kairn_cdac

* read 2.5 ns after ctl, the settled value at the end of each hold, mid-scale just before each step
.csparam mid_a={ta+4*tcycle+tctl-0.05n} fast192={ta+4*tcycle+tctl+tsettle} held192={ta+7*tcycle+tctl-0.05n}
.csparam mid_b={tb+4*tcycle+tctl-0.05n} fast64={tb+4*tcycle+tctl+tsettle} held64={tb+7*tcycle+tctl-0.05n}

.control
set num_threads=1
save topp topn
tran 20p 140n
let top = v(topp) - v(topn)
meas tran vmid_a find top at=$&mid_a
meas tran vfast192 find top at=$&fast192
meas tran vheld192 find top at=$&held192
meas tran vmid_b find top at=$&mid_b
meas tran vfast64 find top at=$&fast64
meas tran vheld64 find top at=$&held64
let alpha = (vheld192 - vmid_a + vmid_b - vheld64) / vrefcs
let lsb = abs(alpha) * 1.8 / 256
let error192 = abs(vfast192 - vheld192) / lsb
let error64 = abs(vfast64 - vheld64) / lsb
compose errors values error192 error64
let unary_settle_lsb = vecmax(errors)
print alpha error192 error64
print unary_settle_lsb
.endc
.end

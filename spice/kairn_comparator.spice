.subckt kairn_comparator inp inn clk cmp vdd vss

* clock inverter
* load: tail gate, five reset gates and about 12 fF of extracted clkb wiring
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* noise: limits the pair's current so that it integrates in moderate inversion, gm/id about 7.5 at tt
* speed: 1.5 um, half again the noise design, because the extracted layout missed the ss_cold
* decision budget with 1 um (2.07 ns)
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input pair, four fingers a side for common centroid
* lvt for headroom at a 0.75 V common mode at ss_cold, 12 um a side for noise and matching
xinpa xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinna xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinnb xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinpb xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinpc xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinnc xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinnd xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinpd xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire estimates of the inputs, which load the top plates, in lines marked "schematic view": the
* drawn cell holds them as wiring, and the netlist that LVS matches (build/lvs/kairn_comparator.spice)
* leaves them out. The two input wires run side by side to the pair's gates, beside vdd and over
* the tail and the drains, about 3.4 fF each in the drawn cell's extraction
cwinp inp vdd 1.2f $ schematic view
cwinn inn vdd 1.2f $ schematic view
cwin inp inn 1.2f $ schematic view
cwtp inp tail 0.45f $ schematic view
cwtn inn tail 0.45f $ schematic view
cwxp inp xa 0.35f $ schematic view
cwxn inn xb 0.35f $ schematic view

* no integration capacitors
* the extracted wiring puts about 10 fF on xa and on xb, the integration capacitance the noise
* design asks for, so the former 10 fF mos capacitors are left out
* cross-coupled pair
* speed: the pmos pass the integrated current on into outa and outb, about 6.5 fF of extracted
* wiring each plus the nor inputs, so 2 um
xlatpa outa outb xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatpb outb outa xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* speed: regeneration of the same 6.5 fF of outa and outb wiring into the nor inputs
xlatna outa outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to ground
* minimum width: 4 ns of reset, least load on the regenerating nodes
xresa outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresb outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xresxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tail to ground in reset, so that the pair is off and the tail starts every decision from the
* same level; left floating it drifted with the conversion's history and pulled the top plates
xrestail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sr latch, set by outb (inp above inn)
* outa and outb both rise, up to 0.55 V at ff_hot, before one falls back, so the nor trip point
* is set high by narrow nmos against wide pmos
* speed: q and qb carry about 5.5 fF of extracted wiring, so 2 um pmos and 0.63 um nmos, which
* also raises the trip point a little
xqp1 qs outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 q qb qs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn1 q outa vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xqbp1 qr outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbp2 qb q qr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn1 qb outb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* output buffer
* load: a flip-flop d input and the route to the logic, about 6 fF
xoutp cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xoutn cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

.ends

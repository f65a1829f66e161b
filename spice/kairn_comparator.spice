.subckt kairn_comparator inp inn clk cmp vdd vss

* clock inverter
* load: tail gate and four reset gates, about 4 fF
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail
* noise: limits the pair's current so that it integrates in moderate inversion, gm/id about 7.5 at tt
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* integration capacitors
* noise: about 10 fF on xa and xb while they sit below vdd - |vth|, and little once they have charged
xcapa vdd xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapb vdd xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair
* speed: the pmos pass the integrated current on, small to keep xa and xb light
xlatpa outa outb xa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatpb outb outa xb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* speed: regeneration into the nor inputs, decision in 1.4 ns at ss_cold
xlatna outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* is set high by minimum nmos against 1 um pmos
xqp1 qs outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp2 q qb qs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1 q outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbp1 qr outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp2 qb q qr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn1 qb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* load: a flip-flop d input and the route to the logic, about 6 fF
xoutp cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xoutn cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* estimated wiring
cwclkb clkb vss 2f
cwtail tail vss 0.5f
cwxa xa vss 0.5f
cwxb xb vss 0.5f
cwouta outa vss 1f
cwoutb outb vss 1f
cwq q vss 0.5f
cwqb qb vss 0.5f
.ends

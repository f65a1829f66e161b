kairn model parameters from the comparator: input noise during integration, an estimate
* ngspice has no periodic noise analysis, so the StrongARM is frozen in its integration phase and
* .noise refers the pair's differential drain current to the input. The integrating nodes xa and xb
* are held at vhold, midway to the level where the cross-coupled pmos take over, and outa and outb
* at ground as in reset; the sources reach the extracted cell's labelled nets by their flattened
* names. A free copy of the cell gives the integration time from its clock edge. The model bench
* sets vhold and vtop, and weighs the density with that time's boxcar response.
.options sparse

* supplies, clock high, inputs at the top plates' common mode
vdd vdd 0 {vdd}
vcommon common 0 {vtop}
vin inp common dc 0 ac 1
vclksrc clksrc 0 {vdd}
xbclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xdut inp common clk cmp vdd 0 kairn_comparator

* integration phase held, pair current sensed
vxa xdut.xa 0 {vhold}
vxb xdut.xb 0 {vhold}
vouta xdut.outa 0 0
voutb xdut.outb 0 0
hsensea sensea 0 vxa 1k
hsenseb senseb 0 vxb 1k

* free copy, clock edge at 1 ns
vstep stepsrc 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
xbstep stepsrc 0 0 vdd vdd clkfree sky130_fd_sc_hd__buf_2
xfree common common clkfree cmpfree vdd 0 kairn_comparator

.control
set num_threads=1
set filetype=binary
op
print i(vxa) i(vxb)
noise v(sensea, senseb) vin dec 20 1k 100g
setplot noise1
wrdata noise.txt inoise_spectrum
tran 5p 4n
write integration.raw v(clkfree) v(xfree.xa) v(xfree.xb)
.endc
.end

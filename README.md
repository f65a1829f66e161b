# KAIRN

KAIRN is an 8-bit, 10 MS/s differential successive-approximation ADC hard macro in SKY130, built
as the per-column read-out of an analog in-memory-compute tile where many converters sit side by
side. The input is sampled on the bottom plates of a capacitive DAC whose cells are pairs of
metal strips driven by opposite bits (the unit-length layout of "Small-Area SAR ADCs With a
Compact Unit-Length DAC Layout", Section II), so each weight is set by a difference of strip
lengths. A bootstrapped NMOS switch samples each side, a PMOS-input StrongARM latch with a NOR
SR latch compares the top plates once per bit, and a synchronous SystemVerilog controller at
120 MHz runs twelve cycles a conversion.

```
 vinp ─Rs─[bootstrap P]─ d0..d9 ─┐                         ┌─ topn ─ inp ┐
                                 ├─ kairn_cdac ─ topp/topn ┤              [comparator + NOR SR] ─ cmp ─┐
 vinn ─Rs─[bootstrap N]─ db0..db9┘  drivers, strips,       └─ topp ─ inn ┘                             │
                                    top switches to vref                                               ▼
              track ──────────────────────► ctl[8:0] ◄──── kairn_sar (SystemVerilog) ◄── clk, enable
                                                            cmp_clk ──► comparator     ──► code[7:0], valid
```

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, ±0.9 V full scale around 0.9 V |
| vref | in | 0.9 V reference |
| clk | in | 120 MHz clock |
| enable | in | low resets the converter with the switches tracking off and the DAC at mid-scale |
| code[7:0] | out | conversion result, 255 for the most positive input |
| valid | out | high for one clock cycle when a new code is loaded |
| vdd, vss | supply | 1.71 to 1.89 V |

## Results

RESULTS_TABLE

## Use

On a fresh machine of the project's kind (SKY130 under `PDK_ROOT`, ngspice with Icarus
co-simulation, Icarus Verilog, and the `signoff` tool on the path):

    make all && make convert      # the whole circuit converting at tt, codes and figures printed
    make all && make check        # the tests: pytest, then signoff run on every configuration

`bash .ci/run` installs what is missing, builds from clean and runs `make check`. `make test` runs
the measurement code's own tests alone. `signoff sim signoff/kairn.toml BENCH --corner CORNER`
runs one bench at one corner.

The project needs `signoff`, its sign-off tool, which judges every row of the specification from
the benches here. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | hand-written subcircuits, one block a file, and kairn_strips.spice written by the layout script |
| rtl/ | kairn_sar and its testbenches |
| bench/ | ngspice testbenches and the co-simulation wrapper |
| kairn/ | measurement code, the convert bench runner and the sampling post-processor |
| layout/ | the strip geometry script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | tests of the measurement code, with their cases |

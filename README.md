# freqdual-sar

freqdual-sar is a 6-bit, 100 MS/s single-channel SAR ADC in SKY130 for the baseband of a wideband
radio receiver. It resolves three bits a cycle, so a conversion takes a coarse cycle and a fine cycle.
Four capacitive DACs feed four dynamic preamplifiers, and seven latches read the preamplifier outputs
directly or interpolate between two neighbours, which halves the DACs and preamplifiers that a
flash-style 3-bit step would need. The `slow` pin drops the converter to 25 MS/s at lower energy a
conversion by switching off half of every preamplifier tail. Full scale is 1.6 Vpp differential
(1 LSB = 25 mV), the supply 1.62 to 1.98 V and the temperature -40 to 85 C. The clock and the
references come from outside.

```
             sample                          cmp_clk  slow
 vinp ──[sampler P]── top_p[3:0] ──┬───────────────┐
                                   │  8 x cdac      │        dec[6:0]
 vinn ──[sampler N]── top_n[3:0] ──┤  (P and N)     ├──[bank: 4 preamps, 7 + 2 latches]──┐
                                   │ vrefp  vrefn   │                                      │
       dacp/dacn[3:0][5:0] ────────┘                │                                      │
 clk, rst_n ──[sar_ctrl: phases, hold latches, thermometer decode, DAC codes]◄─────────────┘
                                    └──► dout[5:0], valid
```

## How it converts

Each of the four DACs is a differential pair of top-plate-sampled binary arrays of 2 um by 2 um
MIM units (32, 16, 8, 4, 2, 1 and one fixed unit on vrefn). While `sample` is high the two
bootstrapped samplers track the input onto all eight top plates and the bottom plates sit at the
preset code 32. After the sampling edge DAC i moves to its coarse code, so preamplifier i sees the
input minus its own threshold (-0.6, -0.2, +0.2 and +0.6 V). The even latches read one
preamplifier each, and the odd latches compare an output of one preamplifier with an output of its
neighbour, which puts their thresholds halfway between (-0.4, 0 and +0.4 V). The coarse
thermometer gives j, the top three bits. In the fine cycle every DAC moves to `{~j, LSBs}` and the
same bank resolves the last three bits k, with thresholds 8j + 1 to 8j + 7 LSB. The output word is
8j + k in offset binary (0 is -0.8 V), one conversion after its sampling edge.

The references are set once from the typical array gain: vrefp = 1.3143 V and vrefn = 0.4857 V,
so that one code step is 25 mV on the differential top plates.

| Block | File | Ports |
|---|---|---|
| sampler | `cells/sampler.spice` | vin top0 top1 top2 top3 sample vdda vss |
| cdac | `cells/cdac.spice` | top d5 d4 d3 d2 d1 d0 vrefp vrefn vdda vss |
| preamp | `cells/preamp.spice` | inp inn outp outn clk slow vdda vss |
| latch | `cells/latch.spice` | inp inn clk q qb vdda vss |
| bank | `cells/bank.spice` | inp0..3 inn0..3 clk slow dec6..dec0 vdda vss |
| sar_ctrl | `rtl/sar_ctrl.sv` | clk rst_n dec[6:0] sample cmp_clk dacp0..3[5:0] dacn0..3[5:0] dout[5:0] valid |
| freqdual | `cells/freqdual.spice` | vinp vinn vrefp vrefn clk rst_n slow dout5..dout0 valid vdda vddd vss |

The bench clock `clk` runs at five times the sample rate (500 MHz in fast mode, 125 MHz in slow
mode). `sample` is high for the first clock of each conversion, the comparator clock is high in
the third (coarse) and fifth (fine), and `dout` and `valid` are loaded at the sampling edge of
the following conversion. `valid` rises with the first word after reset and stays high.

## Results

RESULTS_TABLE

## Getting started

The machine needs the tools of an open-source chip flow on its path (ngspice, Yosys with
read_slang, Icarus Verilog, Magic, Netgen), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. On a fresh machine with those tools:

```
make ramp     # the converter on the 128-sample ramp at typical, every code printed
.ci/run       # installs the packages, then runs the tests and every sign-off configuration
```

`.ci/run` runs `make check`, which builds the logic netlist, runs the Python tests
(`make test`), runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file: `sampler`, `cdac`, `preamp`, `latch` (leaf cells), `bank` and `freqdual` (levels above) |
| `rtl/` | `sar_ctrl.sv`, the conversion logic |
| `syn/`, `mk/` | Yosys script and make rules that turn the logic into a SPICE netlist of kit cells |
| `tb/` | ngspice testbenches, one a figure group |
| `tools/` | Raw-file reader, ramp and spectrum figures, netlist writer |
| `tests/` | pytest tests of the tools; `tests/cases/` holds inputs written here |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design notes, design review, failures |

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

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
the following conversion. `valid` rises with the first word after reset and stays high, but the
first word after reset does not yet convert the input and must be discarded.

The logic has one clock of 2 ns in fast mode, and at ss, 1.62 V and -40 C a kit register and one
gate take most of it. Every control register is therefore loaded from register outputs through a
single NAND or NOR, with each select that is an OR of two clocks of the conversion formed a clock
ahead. The coarse select is registered on the rising edge and passed to the DACs by two latches
that are open while `clk` is low, so the coarse codes leave half a clock after the sampling edge
without a half-clock setup check. The coarse decisions reach the fine MSBs through three
transparent hold latches and a NAND-NAND thermometer decode. The fine select comes from one
register through strong inverters and reaches every DAC code through at most two simple gates,
so the preset is back on the arrays early in the track slot. `rst_n` must be released away from
a rising edge of `clk` (the benches release it three quarters of a clock after one). The
converter benches simulate every kit cell of the logic from the kit's own layout, extracted with
its junction areas and wiring capacitance, and `logic_sta` times the synthesized netlist with
OpenSTA at the kit's slow and fast Liberty (see the verification notes).

## Floorplan

The macro is planned around the drawn bank, whose inputs, clock and outputs all leave it on one
track 15 um above its lower edge. Everything else sits below it, so the top plates, dec and
cmp_clk stay short, and the 48 code nets run in a channel under the arrays. The numbers are
estimates for the converter benches until the macro is drawn. Coordinates are in um from the
bank's lower left corner.

```
   y (um)      x:  -22   4                    85    109                   189  215
     51                  +------------------------------------------+
                         |  comparator bank (drawn), pins at y = 15 |
      0         +--------+---------------------------------------------+--------+
                | boost P|  switches, gate and input lines            | boost N|
    -10         |        +----+----+----+----+-------+----+----+----+----+      |
    -30         +--------+ N0 | P0 | N1 | P1 | logic | N2 | P2 | N3 | P3 +------+
                         |    |    |    |    | column|    |    |    |    |
    -70                  +----+----+----+----+       +----+----+----+----+
                         |   code channel    |       |   code channel    |
   -100                  +-------------------+-------+-------------------+
                         |  reference decoupling, 17 MIM units of 30 um  |
   -195                  +-----------------------------------------------+
```

| Block | x (um) | y (um) | Size (um) | Source of the size |
|---|---|---|---|---|
| bank | 0 to 182 | 0 to 51 | 182 x 51 | drawn layout, 9,315 um2 |
| sampler switches and lines | 4 to 189 | -10 to 0 | 185 x 10 | four switches a side at the arrays' feet |
| boost circuits P and N | -22 to 4, 189 to 215 | -30 to 0 | 26 x 30 each | 560 fF boost capacitor and its devices |
| arrays N0 P0 N1 P1 | 4 to 84, 20 each | -70 to -10 | 20 x 60 each | 65 units at a 3 um pitch (18 x 33 um) over the driver row |
| logic column | 85 to 109 | -100 to -10 | 24 x 90 | cell area at the kit's usual 50 % utilisation |
| arrays N2 P2 N3 P3 | 109 to 189, 20 each | -70 to -10 | 20 x 60 each | as above |
| reference decoupling | 0 to 190 | -195 to -100 | 190 x 95 | 20.4 pF of MIM |

Wire capacitance is 0.161 fF/um, the kit's nominal extraction rules for metal 2 on its
0.46 um routing pitch with neighbours on both sides over field (coupling 0.0742 fF/um to each
neighbour and 0.0124 fF/um to the substrate, at 0.32 um spacing). The sampler's gate line is on
metal 3 at 1.1 um spacing, 0.079 fF/um from the same rules. The nets between the blocks carry
these estimates in `cells/freqdual.spice`, the sampler's lines in `cells/sampler.spice`, and the
bank benches load dec with the same figures.

| Net | Route | Length (um) | Wire (fF) |
|---|---|---|---|
| dacp0, dacn0 (six bits each) | logic column to the driver rows of P0 and N0 | 66, 86 | 10.6, 13.8 |
| dacp1, dacn1 | to P1 and N1 | 26, 46 | 4.2, 7.4 |
| dacp2, dacn2 | to P2 and N2 | 45, 25 | 7.2, 4.0 |
| dacp3, dacn3 | to P3 and N3 | 85, 65 | 13.7, 10.5 |
| dec0 to dec6 | bank pins down to the logic column | 88, 75, 63, 35, 35, 54, 67 | 14.1, 12.1, 10.1, 5.6, 5.6, 8.7, 10.7 |
| cmp_clk | logic column up to the bank's clock pin | 35 | 5.6 |
| sample | logic column to both boost circuits | 171 | 27.5 |
| slow | macro edge to the bank's mode pin | 67 | 10.8 |
| clk, rst_n | macro edge to the logic column | 50 | 8 |
| top plates | array to switch to bank input, 26 to 40 um | within the 8 fF that `cdac` carries | 8 |
| sampler gate line | boost circuit along the switches | 185 | 15 |
| sampler input line | boost circuit along the switches | 185 | 30 |

The nets inside the logic carry the estimate that `tools/wire_estimate.py` gives from their
fanout and the logic's cell area, written into the logic netlist by `tools/yosys_to_spice.py`.
Each block takes vdda through its own strap of about 0.5 ohm, which is also how the benches
split the energy by block. The reference lines are wide straps beside 20 pF of decoupling, and
are not given a wire load.

## Results

The tables are `spec/table.md` of `signoff run signoff/freqdual.toml` and `signoff run
signoff/bank.toml` in `.ci/run` on a clean clone of commit e8ae8c6, copied as printed. The
comparator bank in every converter bench is the extracted layout (capacitance only), and every
kit cell of the logic is extracted from the kit's own layout with its junction areas and wiring
capacitance. The other blocks are schematics with the wire loads of the floorplan, and no figure
comes from the model, which is not built yet. Status words are signoff's own. Rows that read
"not measured" or "missed" are on the pending list. The slack rows of the routed logic read "not
measured" because the logic flow is not built, while the synthesized logic meets setup and hold
at the kit's slow and fast Liberty with a 5 % derate in the own rows `logic_sta_setup` and
`logic_sta_hold`.

In fast mode the converter uses 29.77 pJ a conversion at tt, 2.977 mW, over the 2.5 mW of the
power row, which stands on the pending list. Slow mode uses 30.07 pJ, 0.752 mW. By block, from
the supply straps in `ramp_fast` and `ramp_slow` at tt:

| Block | Fast mode (pJ) | Slow mode (pJ) |
|---|---|---|
| comparator bank (vdda) | 9.50 | 9.75 |
| logic (vddd) | 10.41 | 10.42 |
| reference charge (vdd times the vrefp current) | 4.93 | 4.96 |
| DAC drivers (vdda) | 3.93 | 3.94 |
| samplers (vdda) | 1.00 | 1.01 |
| whole converter | 29.77 | 30.07 |

The logic drew 6.26 pJ when its kit cells were simulated from the kit's plain SPICE, which has
neither junction areas nor the cells' own wiring. With the extracted cells the previous logic
drew 9.15 pJ on `coarse_edges` at tt (a `signoff sim` run) against 10.56 pJ for the present one,
which clocks two latches and more registers and drives the DAC MSBs through NAND pairs. The
wires of the floorplan cost about 1.4 pJ, mostly on the 48 code nets and inside the logic. The
bank spends 4.7 pJ a comparison, 55 % of it in the latches, whatever the mode. Slow mode lowers
the power about fourfold because it converts four times less often, but a conversion costs about
as much as in fast mode, because a dynamic preamplifier discharges its outputs in every
comparison whatever its tail current and the idle tail half's gate is still clocked. The own
goal that slow mode costs less stands on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, fast mode, typical: largest code error on a 128-sample full-scale ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Transistors, fast mode, typical: codes missing on the ramp | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Transistors, slow mode, typical: largest code error on a 128-sample full-scale ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Transistors, slow mode, typical: codes missing on the ramp | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Transistors, fast mode, every corner: largest code error on a 128-sample full-scale ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Transistors, fast mode, every corner: codes missing on the ramp | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Transistors, slow mode, every corner: largest code error on a 128-sample full-scale ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Transistors, slow mode, every corner: codes missing on the ramp | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Extracted bank, fast mode: slowest decision after the preamplifier clock edge, every threshold at 2 mV overdrive | at most 1.5 | 1.4297 | ns | ss temp=-40 vdd=1.62 | 1.2944 | 1.4297 | met |
| Mismatch, no trim: offset sigma of fine threshold 1 | at most 5 | 3.7501 | mV | tt, sigma of 30 samples | 3.7501 | 3.7501 | met |
| Mismatch, no trim: offset sigma of fine threshold 2 (interpolated) | at most 5 | 2.9047 | mV | tt, sigma of 30 samples | 2.9047 | 2.9047 | met |
| Mismatch, no trim: offset sigma of fine threshold 3 | at most 5 | 3.188 | mV | tt, sigma of 30 samples | 3.188 | 3.188 | met |
| Mismatch, no trim: offset sigma of fine threshold 4 (interpolated) | at most 5 | 3.1937 | mV | tt, sigma of 30 samples | 3.1937 | 3.1937 | met |
| Mismatch, no trim: offset sigma of fine threshold 5 | at most 5 | 2.7391 | mV | tt, sigma of 30 samples | 2.7391 | 2.7391 | met |
| Mismatch, no trim: offset sigma of fine threshold 6 (interpolated) | at most 5 | 3.2714 | mV | tt, sigma of 30 samples | 3.2714 | 3.2714 | met |
| Mismatch, no trim: offset sigma of fine threshold 7 | at most 5 | 3.4511 | mV | tt, sigma of 30 samples | 3.4511 | 3.4511 | met |
| Mismatch, no trim: offset sigma of coarse interpolated threshold 2 (-400 mV) | at most 8 | 3.3678 | mV | tt, sigma of 30 samples | 3.3678 | 3.3678 | met |
| Mismatch, no trim: offset sigma of coarse interpolated threshold 4 (0 mV) | at most 8 | 3.7393 | mV | tt, sigma of 30 samples | 3.7393 | 3.7393 | met |
| Mismatch, no trim: offset sigma of coarse interpolated threshold 6 (+400 mV) | at most 8 | 3.6762 | mV | tt, sigma of 30 samples | 3.6762 | 3.6762 | met |
| Transistors, every corner: SFDR of the sampler loaded by its DACs, full scale, near Nyquist | at least 50 | 67.98 | dB | ff | 67.98 | 70.39 | met on the schematic |
| Typical, fast mode at 100 MS/s: total power with logic and reference charge | at most 2.5 | 2.9773 | mW | tt | 2.9773 | 2.9773 | missed on the schematic |
| Typical, slow mode at 25 MS/s: total power with logic and reference charge | at most 0.8 | 0.75171 | mW | tt | 0.75171 | 0.75171 | met on the schematic |
| Model, fast mode, every corner and mismatch sample: SNDR near Nyquist | at least 34 |  | dB |  |  |  | not measured |
| Model against the transistor ramp, fast mode, typical: rms code difference | at most 0.3 |  | LSB |  |  |  | not measured |
| Self-checking logic bench around the converter model: failed checks | at most 0 |  | checks |  |  |  | not measured |
| Reset test in Icarus: output bits unknown after reset | at most 0 |  | bits |  |  |  | not measured |
| Stock OpenROAD flow on sky130_fd_sc_hd: routing violations | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Transistors, fast mode at 125 MS/s, typical: largest code error on the ramp | at most 1 | 1 | LSB | tt fsample=125000000.0 | 1 | 1 | met on the schematic (stretch) |
| Transistors, fast mode at 125 MS/s, typical: codes missing on the ramp | at most 0 | 0 | codes | tt fsample=125000000.0 | 0 | 0 | met on the schematic (stretch) |
| Model, fast mode, every corner and mismatch sample: SNDR near Nyquist | at least 36 |  | dB |  |  |  | not measured (stretch) |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 1 | at most 5 | 3.6767 | mV | tt slow=1, sigma of 30 samples | 3.6767 | 3.6767 | met |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 2 (interpolated) | at most 5 | 2.6586 | mV | tt slow=1, sigma of 30 samples | 2.6586 | 2.6586 | met |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 3 | at most 5 | 3.1861 | mV | tt slow=1, sigma of 30 samples | 3.1861 | 3.1861 | met |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 4 (interpolated) | at most 5 | 3.3923 | mV | tt slow=1, sigma of 30 samples | 3.3923 | 3.3923 | met |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 5 | at most 5 | 2.7363 | mV | tt slow=1, sigma of 30 samples | 2.7363 | 2.7363 | met |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 6 (interpolated) | at most 5 | 3.3312 | mV | tt slow=1, sigma of 30 samples | 3.3312 | 3.3312 | met |
| Mismatch, no trim, slow mode: offset sigma of fine threshold 7 | at most 5 | 3.4131 | mV | tt slow=1, sigma of 30 samples | 3.4131 | 3.4131 | met |
| Mismatch, no trim, slow mode: offset sigma of coarse interpolated threshold 2 (-400 mV) | at most 8 | 3.3415 | mV | tt slow=1, sigma of 30 samples | 3.3415 | 3.3415 | met |
| Mismatch, no trim, slow mode: offset sigma of coarse interpolated threshold 4 (0 mV) | at most 8 | 4.3874 | mV | tt slow=1, sigma of 30 samples | 4.3874 | 4.3874 | met |
| Mismatch, no trim, slow mode: offset sigma of coarse interpolated threshold 6 (+400 mV) | at most 8 | 4.1439 | mV | tt slow=1, sigma of 30 samples | 4.1439 | 4.1439 | met |
| Typical, fast mode: energy a conversion, the fast power row at 100 MS/s | at most 25 | 29.773 | pJ | tt | 29.773 | 29.773 | missed on the schematic |
| Typical, slow mode: energy a conversion, the slow power row at 25 MS/s | at most 32 | 30.068 | pJ | tt | 30.068 | 30.068 | met on the schematic |
| DAC bit 5 from 0 to 1 raises the differential top plate by 800 mV within 5 % | at least 760, at most 840 | 792.29 | mV | ff | 792.29 | 803.74 | met on the schematic |
| DAC bit 4 from 0 to 1 raises the differential top plate by 400 mV within 5 % | at least 380, at most 420 | 396.61 | mV | ff | 396.61 | 402.31 | met on the schematic |
| DAC bit 3 from 0 to 1 raises the differential top plate by 200 mV within 5 % | at least 190, at most 210 | 198.08 | mV | ff | 198.08 | 200.91 | met on the schematic |
| DAC bit 2 from 0 to 1 raises the differential top plate by 100 mV within 5 % | at least 95, at most 105 | 99.069 | mV | ff | 99.069 | 100.4 | met on the schematic |
| DAC bit 1 from 0 to 1 raises the differential top plate by 50 mV within 5 % | at least 47.5, at most 52.5 | 49.617 | mV | ff | 49.617 | 50.238 | met on the schematic |
| DAC bit 0 from 0 to 1 raises the differential top plate by 25 mV within 5 % | at least 23.75, at most 26.25 | 25.161 | mV | ss | 24.872 | 25.161 | met on the schematic |
| Array gain within +1.3 % and -1.6 % of the typical 0.9656 | at least 0.9501, at most 0.9782 | 0.95662 |  | ff | 0.95662 | 0.97024 | met on the schematic |
| MSB step settles to 0.1 LSB within 0.5 ns | at most 0.5 | 0.3996 | ns | ss | 0.30068 | 0.3996 | met on the schematic |
| The latch output holds through reset and moves only on a new decision | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| The fine code settles to 0.1 LSB before the fine comparator clock edge | at least 0 | -4.9489 | ns | ss | -4.9489 | 0.68883 | missed on the schematic |
| A coarse decision as late as the bank's reset: the fine code settles to 0.1 LSB before the fine comparator edge | at least 0 |  | ns |  |  |  | not measured |
| Transistors, fast mode, ss, 1.62 V, 85 C: largest code error on a 128-sample full-scale ramp | at most 1 | 1 | LSB | ss temp=85 | 1 | 1 | met on the schematic |
| Transistors, fast mode, ss, 1.62 V, 85 C: codes missing on the ramp | at most 0 | 0 | codes | ss temp=85 | 0 | 0 | met on the schematic |
| Transistors, fast mode: sampling rate on the ramp, five clocks of 500 MHz a conversion | at least 99.9, at most 100.1 | 100 | MS/s | ss | 99.999 | 100 | met on the schematic |
| Transistors, fast mode, ss, 1.62 V, 85 C: sampling rate on the ramp | at least 99.9, at most 100.1 | 100 | MS/s | ss temp=85 | 100 | 100 | met on the schematic |
| Transistors, slow mode: sampling rate on the ramp, five clocks of 125 MHz a conversion | at least 24.99, at most 25.01 | 25 | MS/s | tt | 25 | 25 | met on the schematic |
| Transistors, fast mode: largest code error for inputs 2 mV either side of each coarse threshold | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Transistors, fast mode, ss, 1.62 V, 85 C: largest code error 2 mV either side of each coarse threshold | at most 1 | 1 | LSB | ss temp=85 | 1 | 1 | met on the schematic |
| Synthesized logic, slow and fast Liberty, 500 MHz, 5 % derate, estimated wires: worst setup slack | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Synthesized logic, slow and fast Liberty, 500 MHz, 5 % derate, estimated wires: worst hold slack | at least 0 | 0.2327 | ns | tt | 0.2327 | 0.2327 | met |
| Bank without mismatch, ss, 1.62 V, -40 C: largest threshold offset of the fourteen thresholds | at most 1 | 0.84375 | mV | ss exact=1 | 0.84375 | 0.84375 | met |
| Over-range input, 0.3 V and 1.5 V a side: largest \|Vgs\|, \|Vgd\| or \|Vds\| of any sampler device | at most 1.98 | 2.0856 | V | ff | 1.8422 | 2.0856 | missed on the schematic |
| Over-range input: held differential sample within half an LSB of the input at either extreme | at most 12.5 | 10.956 | mV | ss | 1.9249 | 10.956 | met on the schematic |

The drawn bank alone (`signoff/bank.toml`, DRC and LVS clean, area 9,315 um2, 1,166 fF of
wiring), at its twelve corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast mode: slowest decision after the preamplifier clock edge, every threshold at 2 mV overdrive | at most 1.5 | 1.4368 | ns | ss_lowrc | 0.78766 | 1.4368 | met |

## Getting started

The machine needs the tools of an open-source chip flow on its path (ngspice, Yosys with
read_slang, OpenSTA, Icarus Verilog, Magic, Netgen, KLayout), the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool. On a fresh machine with those tools:

```
make ramp       # the converter on the 128-sample ramp at typical, every code printed
make layout     # the comparator bank drawn by Magic into build/layout/bank.gds
make crossings  # the blocks' short benches at the crossed corners, outside CI
.ci/run         # installs the packages, then runs the tests and every sign-off configuration
```

`.ci/run` runs `make check`, which builds the logic netlist and the bank layout, runs the Python tests
(`make test`), runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

The specification's supply and temperature ranges also allow corners that the sign-off
configuration leaves out: skewed process, supply and temperature ends crossed, and transistors and
passives at opposite ends. `make crossings` runs the sampler, DAC and latch benches there from
`mk/crossings.toml`, with the limits of the sign-off rows, and prints the table. It is run by hand
after a block changes, not by CI, so it may end SIGNOFF FAIL.

## The drawn bank

The comparator bank is drawn by one Magic script, `layout/bank.tcl`, from the kit's device
generators. The thirteen cells sit in one row in threshold order (Ld0 P0 L0 L1 L2 P1 L3 L4 P2 L5
L6 P3 Ld3), so each interpolating latch lies between the two preamplifiers it reads. The
preamplifier input pairs are common-centroid quads in two mirrored rows with dummies at the ends,
the latch input pairs are common-centroid, and two latch variants with swapped input roles
alternate along the row, so the two nets that each latch compares see the same wire. The output
bus runs on metal 4 above the row, fed by minimum-width metal 2 drops, with vdda shields between
its two lines wherever the outputs of neighbouring preamplifiers run side by side (over the
interpolating latches and the dummies). The clocks, the mode line and the inputs run under the
row, with the clock drivers centred below L3. `make layout-png` redraws the picture below with
`layout/bank_png.py`.

![Comparator bank layout](doc/bank_layout.png)

`signoff/bank.toml` judges the drawn bank alone: DRC in KLayout's and Magic's decks, LVS and the
decision-time row at twelve corners (the three locked ones and nine crossings of process,
supply, temperature and passives). `signoff/freqdual.toml` simulates the extracted bank in every
bench that includes it. The extracted bank is slower than the schematic, mostly through the
wiring of the latch outputs and of the preamplifier outputs. Its latches hold each decision in a
set-reset latch that is driven from both sides, so a rising and a falling dec take about as long,
and the dummy latches at the row ends have input pairs 6.3 % narrower than the others, because
a dummy's single conducting input loads its output more than an interpolating neighbour does.
The latch subcircuit takes that width as its parameter `win`, and LVS checks it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file: `sampler`, `cdac`, `preamp`, `latch` (leaf cells), `bank` and `freqdual` (levels above) |
| `rtl/` | `sar_ctrl.sv`, the conversion logic |
| `syn/`, `mk/` | Yosys script and make rules that turn the logic into a SPICE netlist of kit cells, the layout rules, and the crossed-corner configuration |
| `layout/` | `bank.tcl`, the Magic script that draws the comparator bank, and `bank_png.py`, which draws its picture |
| `tb/` | ngspice testbenches, one a figure group |
| `tools/` | Raw-file reader, ramp and spectrum figures, netlist writer |
| `tests/` | pytest tests of the tools; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | Sign-off configurations of the converter and of the drawn bank, locked limits and the pending list |
| `doc/` | Design notes, design review, failures |

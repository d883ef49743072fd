Verification runs
=================

Every bench is a plain ngspice deck under ``tb/`` that ``signoff`` runs at the corners and samples
of its rows. The converter benches include the top level, the bank and the logic netlist that
``make netlist`` builds from ``rtl/sar_ctrl.sv``. Each run is one ngspice process on one thread.

CPU time
--------

The table gives the minutes of each bench's runs in ``.ci/run`` on a clean clone of commit e8ae8c6,
on the 8-core machine, taken from the times of each run folder's files (each run is one ngspice
process on one thread, so this is close to its CPU time, lengthened by the load of the other
runs). The whole of ``.ci/run`` took 6,247 s (104 minutes) of wall time and 646 CPU-minutes,
over the 30 minutes that CI aims at and within the 120 minutes that a landing allows. The
converter ended SIGNOFF OPEN and the drawn bank SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run (minutes)
     - Time-out a run (minutes; signoff's default where none is set)
   * - ``ramp_slow``
     - 3 (tt, ss, ff)
     - 242.8
     - 82.9 (ff)
     - 120
   * - ``ramp_fast``
     - 5 (tt, ss, ff, ss at 85 C, and tt at 125 MS/s)
     - 221.4
     - 51.3 (ff)
     - 90
   * - ``bank_offset``
     - 61 (30 samples in each mode, one exact search at ss)
     - 104.8
     - 5.2 (exact search)
     - default
   * - ``coarse_edges``
     - 4 (tt, ss, ff, ss at 85 C)
     - 26.0
     - 7.5 (ff)
     - 30
   * - ``bank_delay`` (``bank.toml``)
     - 12
     - 24.8
     - 2.5
     - default
   * - ``sampler_sfdr``
     - 3
     - 15.0
     - 5.3
     - default
   * - planted faults
     - 4 (``cdac_step`` at three corners, the layout fault's exact search)
     - 5.9
     - 4.2
     - default
   * - ``bank_delay`` (``freqdual.toml``)
     - 2 (ss at -40 and 85 C)
     - 3.1
     - 1.6
     - default
   * - ``late_decision``
     - 3
     - 2.8
     - 1.0
     - default
   * - ``cdac_step``
     - 3
     - 2.0
     - 0.7
     - default
   * - ``sampler_stress``
     - 3
     - 1.3
     - 0.5
     - default
   * - ``logic_sta`` and ``latch_hold``
     - 1 and 3
     - under 0.1 each
     - under 0.1
     - default

The converter ramps set the wall time. signoff started the three slow ramps and three of the
fast ones first and the fast ramp at ss and 85 C only after 56 minutes, so that run ended the
spec check at 95 minutes. Since the logic's kit cells are simulated from their extracted
layouts, a fast ramp takes 37 to 51 minutes on this machine and a slow one 79 to 83 (in the run
on 818ea19 they took 13 and 23 minutes on a faster machine with the plain cells). The ramps run
with KLU, device bypass and a 100 ps step ceiling, which a coarser ceiling cannot replace (see
the failure notes). The time-outs leave little room on a machine that is slower than this one:
the slow ramp at 120 minutes allows about 1.4 times its present time. The bank's DRC, LVS and
extraction take about 15 s.

Crossed corners
---------------

The sign-off configuration runs every bench at tt, ss (1.62 V, -40 C, resistors and capacitors
high) and ff (1.98 V, 85 C, low). The specification's ranges also allow crossings, and each block's
shortest bench was run there once. The comparator bank's crossings are corners of
``signoff/bank.toml`` and run in CI. The other blocks' crossings are ``make crossings``
(``mk/crossings.toml``), run by hand outside CI. Every figure below is from the schematic.

.. list-table:: Crossed corners of the sampler, DAC and latch (``make crossings``)
   :header-rows: 1

   * - Row (limit)
     - ss_hot
     - ff_low_hot
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_rc_low
     - ff_rc_high
   * - Supply, temperature
     - 1.62 V, 85 C
     - 1.62 V, 85 C
     - 1.98 V, -40 C
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - 1.62 V, -40 C
     - 1.98 V, 85 C
   * - SFDR, dB (at least 50)
     - 66.91
     - 71.94
     - 76.88
     - 77.98
     - 69.95
     - 74.87
     - 68.75
     - 77.13
     - 68.62
   * - Largest device voltage, V (at most 1.98)
     - 1.818
     - 1.700
     - **2.065**
     - 1.744
     - 1.722
     - 1.761
     - 1.778
     - 1.829
     - **2.135**
   * - Held sample error, mV (at most 12.5)
     - **14.34**
     - 2.54
     - 2.80
     - 1.88
     - 2.94
     - 1.74
     - 4.32
     - 1.87
     - 2.55
   * - Bit-5 step, mV (760 to 840)
     - 803.40
     - 792.26
     - 792.71
     - 799.77
     - 799.43
     - 797.99
     - 797.58
     - 791.95
     - 803.99
   * - Array gain (0.9501 to 0.9782)
     - 0.9699
     - 0.9566
     - 0.9570
     - 0.9655
     - 0.9652
     - 0.9633
     - 0.9630
     - 0.9561
     - 0.9706
   * - MSB settling, ns (at most 0.5)
     - 0.420
     - 0.319
     - 0.277
     - 0.408
     - 0.381
     - 0.323
     - 0.340
     - 0.394
     - 0.296
   * - Latch hold errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

All rows come from one ``make crossings`` run (11.6 minutes of wall time on two cores) on the
sampler, DAC and latch as they are now, with the DAC loaded by the present preamplifiers. Bit
steps 4 to 0 stay within 1.1 % of their ideal values at every crossing. MSB settling is now met at
every crossing, after the DAC driver change described in the failure notes. The misses are the
sampler's: its largest device voltage misses at both 1.98 V crossings, for the reasons given in
the failure notes for ff, and the held sample misses by 1.8 mV at ss, 1.62 V and 85 C, where the
delayed start of tracking costs most (13.93 mV before the preamplifier's input pair changed).
No crossing failed a block that works at the locked corners.

The bank's decision time at 2 mV overdrive was first run on the schematic at all twelve corners
of ``signoff/bank.toml``: 0.66 ns at ff with high passives to 1.26 ns at ss with low passives. The
table below is from ``signoff run signoff/bank.toml`` in ``.ci/run`` on a clean clone of commit
ba940a6, on the extracted bank with the driven set-reset latch, the trimmed dummies and the
preamplifier's 8 um by 0.45 um input pair, each dec loaded by its floorplan wire (5.6 to
14.1 fF) and a logic input. Every one of the 28 cases decides at every corner. The dec wires
cost up to 0.04 ns (1.44 against 1.40 ns at ss with 3 fF). Before the latch and preamplifier
changes (CI on 74b7fbe) the extracted bank took up to 2.00 ns, and 24 to 28 cases decided, the
missing ones at the end latches.

.. list-table:: Extracted bank, ``bank_delay`` at 2 mV overdrive
   :header-rows: 1

   * - Corner
     - Cases decided (of 28)
     - Fastest and slowest case (ns)
   * - tt
     - 28
     - 0.74 to 0.99
   * - ss (1.62 V, -40 C)
     - 28
     - 1.06 to 1.43
   * - ff (1.98 V, 85 C)
     - 28
     - 0.59 to 0.79
   * - ss_hot (1.62 V, 85 C)
     - 28
     - 1.02 to 1.29
   * - ff_low (1.62 V, 85 C)
     - 28
     - 0.72 to 0.92
   * - ff_cold (1.98 V, -40 C)
     - 28
     - 0.56 to 0.79
   * - sf_cold (1.62 V, -40 C)
     - 28
     - 0.90 to 1.15
   * - sf_hot (1.62 V, 85 C)
     - 28
     - 0.87 to 1.06
   * - fs_cold (1.62 V, -40 C)
     - 28
     - 0.87 to 1.26
   * - fs_hot (1.62 V, 85 C)
     - 28
     - 0.86 to 1.15
   * - ss_lowrc (1.62 V, -40 C)
     - 28
     - 1.07 to 1.44
   * - ff_highrc (1.98 V, 85 C)
     - 28
     - 0.59 to 0.79

Logic timing
------------

``logic_sta`` times the synthesized netlist (``tools/logic_sta.py``) with OpenSTA at the kit's
ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 Liberty, an ideal 500 MHz clock with
100 ps edges, a 5 % late and early derate on cells and nets, the logic's own wire estimate on
every inner net, and the floorplan's wire plus the receiving gates on every output. The
constraints are those of the conversion timing:

- rst_n is released three quarters of a clock after a rising edge, as the converter benches do.
- A bank decision lands 0.9 to 2.4 ns after the clk edge that raises the bank clock, and the
  output word takes it two clocks later.
- The DAC codes must be at the arrays 0.5 ns (the DAC's settling limit) before the earliest
  comparator clock that follows them, which is a clock plus the shortest path from clk to
  cmp_clk (1.33 ns at ss, -40 C and 0.44 ns at ff, -40 C).
- sample, cmp_clk, dout and valid must switch within the clock.

The hold latches open on a data signal, so the paths through them (the coarse decisions into
the fine MSBs and the output word's top bits) are not timed here. ``late_decision`` times the
first of them on transistors. The return of the codes to the preset early in the track slot,
which the samplers need at ss, is no separate check here either, and the ramps at ss judge it.

.. list-table:: ``logic_sta`` in ``.ci/run`` on e8ae8c6
   :header-rows: 1

   * - Liberty
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss_n40C_1v60
     - 0.000 (coarse_n latch, borrowing 0.10 of 0.53 ns); 0.084 for the coarse latch, 0.16 for
       the DAC codes, 0.32 between registers
     - 0.718
   * - ss_100C_1v60
     - 0.000 (coarse_n latch borrowing)
     - 0.681
   * - ff_n40C_1v95
     - 0.416 (coarse latch to dacp3[3])
     - 0.233 (dout register to its output)
   * - ff_100C_1v95
     - 0.441
     - 0.243

Before the control registers were rebuilt, the same script gave -0.985 ns of setup at
ss_n40C_1v60 from phase[1] through an or2_0 into the falling-edge coarse-select register,
-0.382 ns into the sampling register, and -0.527 ns at ff_n40C_1v95 from the coarse-select
register to the DAC codes.

Late coarse decisions
---------------------

``late_decision`` drives the seven dec lines of the converter's logic from the bench, with the
samplers, the eight arrays, the preamplifiers in reset and the wire loads of the floorplan in
place. dec0 to dec2 sit high and dec4 to dec6 low (an input just above the 0 V coarse threshold),
and dec3 rises through a kit gate exactly when cmp_clk falls after the coarse comparison, the
latest a bank decision can land. j then moves from 3 to 4, and bits 5, 4 and 3 of every fine code
move late. The clock stops after the fine edge, so nothing disturbs the top plates while their
settled value is read 2 ns later. Times below are in ns from the same start, schematic blocks
with the logic netlist and its kit cells extracted from their layouts (``late_decision`` in
``.ci/run``).

.. list-table:: ``late_decision``, a coarse decision at the bank's reset
   :header-rows: 1

   * - Corner
     - Reset (cmp_clk falls)
     - dec3 rises
     - dacp0_5, dacn0_5
     - Last DAC settled
     - Fine edge
     - Margin
   * - tt
     - 32.83
     - 33.01
     - 33.62, 33.76
     - 35.25
     - 34.76
     - -0.49
   * - ss
     - 33.36
     - 33.70
     - do not move
     - 
     - 35.26
     - run void
   * - ff
     - 32.60
     - 32.73
     - 33.16, 33.25
     - 34.32
     - 34.60
     - +0.28

At ss the coarse select falls 0.65 ns after the falling clock edge at 33.03 ns and the hold
latches close at 34.00 ns, while dec3 rises at 33.68 ns (a run of the same deck that also saves
the logic's nodes), so the latches do not take the late decision and the fine code keeps j = 3.
The bench's edge measures then find nothing and the run is void, although the settling times
that it prints give +0.46 ns. For this input the missed decision costs 1 LSB (the fine cycle
saturates at 7), but a decision that lands while the latches close can be taken by the latch of
bit 2, which follows dec3 directly, and missed by those of bits 1 and 0 behind the decode. At tt
the previous logic gave -0.29 ns with the same extracted cells and -0.01 ns with the plain ones,
and a first rebuild with mux code drivers gave -0.22 ns (``signoff sim`` runs), so the NAND-NAND
drivers cost 0.26 ns on this path. The latest decision
that the fine code can still follow would have to land about 2.6 ns before the fine edge at ss,
while a bank decision at 2 mV lands up to 1.44 ns after the coarse bank clock. Cutting later
decisions off costs at most 1 LSB each only if the latches take the thermometer whole, and at ss
it would cut most decisions within about 20 mV of a coarse threshold. The row stays on the
pending list until the logic path and the arrays' settling are both shorter.

What is not run yet
-------------------

The model, the agreement bench, the logic bench and the logic flow are not built, so their rows are
not measured and stand in ``signoff/pending``. Only the comparator bank is drawn. Every converter
bench simulates its extracted netlist (capacitance only, no wire resistance), the logic's kit cells
come from the kit's own layouts with their junction areas and wiring capacitance, and every other
block is a schematic with estimated wire loads. Comparator noise has no estimate yet. Two planted
faults are entries, one in the DAC and one in the bank's layout. The preamplifier's gain at 200 mV in slow mode and its input
capacitance have no bench of their own, and neither has the sampler's switch resistance. The
sampler's junction reverse bias (about 3.3 V to the substrate at the switch gate node at ff) is not
bounded by any row, and the sampler bench holds the DACs at the track preset, so a top plate left
beyond the input extremes at the end of a conversion is not covered there.

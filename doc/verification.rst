Verification runs
=================

Every bench is a plain ngspice deck under ``tb/`` that ``signoff`` runs at the corners and samples
of its rows. The converter benches include the top level, the bank and the logic netlist that
``make netlist`` builds from ``rtl/sar_ctrl.sv``. Each run is one ngspice process on one thread.

CPU time
--------

The table gives the minutes of each bench's runs in ``.ci/run`` on a clean clone of commit b2da9c0,
on the 8-core machine, taken from the times of each run folder's files (each run is one ngspice
process on one thread, so this is close to its CPU time, lengthened by the load of the other
runs). The whole of ``.ci/run`` took 4,180 s (69.7 minutes) of wall time and 442 CPU-minutes,
against 23 to 33 minutes before the bank was extracted into the converter benches. That run ended
SIGNOFF FAIL on three rows that are now pending (see the README).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run (minutes)
     - Time-out a run (minutes; signoff's default where none is set)
   * - ``ramp_fast``
     - 4 (tt, ss, ff, and tt at 125 MS/s)
     - 136.2
     - 37.2 (ss)
     - 90
   * - ``ramp_slow``
     - 3 (tt, ss, ff)
     - 143.0
     - 50.9 (ss)
     - 120
   * - ``bank_offset``
     - 61 (30 samples in each mode, one exact search at ss)
     - 112.6
     - 5.0 (exact search)
     - default
   * - ``bank_delay`` (``bank.toml``)
     - 12
     - 29.2
     - 2.7
     - default
   * - ``sampler_sfdr``
     - 3
     - 15.4
     - 5.3
     - default
   * - ``bank_delay`` (``freqdual.toml``)
     - 2 (ss at -40 and 85 C)
     - 5.0
     - 2.5
     - default
   * - ``cdac_step``
     - 3
     - 2.4
     - 0.9
     - default
   * - ``sampler_stress``
     - 3
     - 1.5
     - 0.5
     - default
   * - ``latch_hold``
     - 3
     - under 0.1
     - under 0.1
     - default

The extracted bank costs about three times the schematic's simulation time in the bank benches
and about half as much again in the ramps (the longest ramp went from 24 to 51 minutes), so CI
now runs about 70 minutes against the 30 minutes it aims at. The ramps already run with KLU, a
200 ps step ceiling (400 ps in slow mode) and device bypass, which saved 19 % at tt with the same
128 codes (33.0 against 26.8 CPU-minutes on the schematic bank). The planted DAC fault took 44 s.
The time-outs leave room for a machine twice as slow. The bank's DRC, LVS and extraction take
30 s.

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
     - 66.57
     - 71.53
     - 76.70
     - 78.02
     - 69.93
     - 75.22
     - 68.61
     - 76.81
     - 68.65
   * - Largest device voltage, V (at most 1.98)
     - 1.813
     - 1.700
     - **2.065**
     - 1.744
     - 1.721
     - 1.761
     - 1.774
     - 1.829
     - **2.136**
   * - Held sample error, mV (at most 12.5)
     - **13.93**
     - 2.53
     - 2.78
     - 1.88
     - 2.84
     - 1.75
     - 4.17
     - 1.90
     - 2.48
   * - Bit-5 step, mV (760 to 840)
     - 804.14
     - 793.67
     - 794.16
     - 800.82
     - 800.46
     - 799.04
     - 798.59
     - 793.04
     - 804.96
   * - Array gain (0.9501 to 0.9782)
     - 0.9708
     - 0.9584
     - 0.9588
     - 0.9668
     - 0.9665
     - 0.9647
     - 0.9642
     - 0.9575
     - 0.9718
   * - MSB settling, ns (at most 0.5)
     - 0.488
     - 0.364
     - 0.262
     - **0.513**
     - 0.388
     - 0.437
     - 0.423
     - **0.506**
     - 0.290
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

All rows come from one ``make crossings`` run with the present sampler and latch. Bit steps 4
to 0 stay within 0.6 % of their ideal values at every crossing. The misses are the ones already
open at the locked corners. The MSB settling misses at 1.62 V and -40 C with slow NMOS (sf_cold,
and ss with low passives), for the same reason as at ss: the input buffers ahead of the drivers
and the weak last-stage NMOS on vrefn. The sampler's largest device voltage misses at both 1.98 V
crossings, for the reasons given in the failure notes for ff. The held sample misses by 1.4 mV at
ss, 1.62 V and 85 C, where the delayed start of tracking costs most. The sampler's energy cut
lowered SFDR by 1.7 to 6.3 dB at the crossings and raised this error from 13.1 mV. No crossing failed a block that
works at the locked corners.

The bank's decision time at 2 mV overdrive was first run on the schematic at all twelve corners
of ``signoff/bank.toml``, with the latch as it was before its cross-coupled PMOS became
low-threshold devices: 0.66 ns at ff with high passives to 1.26 ns at ss with low passives, so
every crossing met 1.5 ns (tt 0.85, ss 1.26, ff 0.67, ss_hot 1.12, ff_low 0.80, ff_cold 0.68,
sf_cold 1.10, sf_hot 0.93, fs_cold 1.09, fs_hot 0.98 ns). On the extracted bank the end latches do
not decide at 2 mV at any corner, because of their systematic offsets, and at ss the decided cases
take 1.49 to 1.98 ns. The table below is from ``signoff run signoff/bank.toml`` in ``.ci/run`` on
a clean clone of commit b2da9c0, on the extracted bank with its final latch (cross-coupled PMOS as
low-threshold devices). Cases that do not decide at 2 mV are the ones whose systematic offset
exceeds the overdrive, at the end latches at every corner.

.. list-table:: Extracted bank, ``bank_delay`` at 2 mV overdrive
   :header-rows: 1

   * - Corner
     - Cases decided (of 28)
     - Fastest and slowest decided case (ns)
   * - tt
     - 20
     - 1.01 to 1.36
   * - ss (1.62 V, -40 C)
     - 21
     - 1.49 to 1.98
   * - ff (1.98 V, 85 C)
     - 19
     - 0.80 to 1.06
   * - ss_hot (1.62 V, 85 C)
     - 20
     - 1.44 to 1.85
   * - ff_low (1.62 V, 85 C)
     - 19
     - 1.01 to 1.27
   * - ff_cold (1.98 V, -40 C)
     - 21
     - 0.73 to 1.06
   * - sf_cold (1.62 V, -40 C)
     - 20
     - 1.26 to 1.62
   * - sf_hot (1.62 V, 85 C)
     - 19
     - 1.22 to 1.49
   * - fs_cold (1.62 V, -40 C)
     - 22
     - 1.18 to 1.71
   * - fs_hot (1.62 V, 85 C)
     - 20
     - 1.22 to 1.59
   * - ss_lowrc (1.62 V, -40 C)
     - 21
     - 1.49 to 1.99
   * - ff_highrc (1.98 V, 85 C)
     - 19
     - 0.80 to 1.06

What is not run yet
-------------------

The model, the agreement bench, the logic bench and the logic flow are not built, so their rows are
not measured and stand in ``signoff/pending``. Only the comparator bank is drawn. Every converter
bench simulates its extracted netlist (capacitance only, no wire resistance), and every other block
is a schematic with estimated wire loads. Comparator noise has no estimate yet. One planted fault,
in the DAC, is an entry; the layout fault is written but not an entry, because the row it is aimed
at is not met on the extracted bank. The preamplifier's gain at 200 mV in slow mode and its input
capacitance have no bench of their own, and neither has the sampler's switch resistance. The
sampler's junction reverse bias (about 3.3 V to the substrate at the switch gate node at ff) is not
bounded by any row, and the sampler bench holds the DACs at the track preset, so a top plate left
beyond the input extremes at the end of a conversion is not covered there.

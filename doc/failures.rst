Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix that was
taken. Figures are from schematic simulations.

DAC array
---------

MSB settling at ss took 1.26 ns against 0.5 ns
   The last driver stage only gets vrefp (about 1.3 V) of gate drive on its PMOS, and its NMOS
   source sits on vrefn with body effect. At ss and -40 C they measured about 840 and 470 ohm.
   The first stage was also too weak to turn the last NMOS on quickly. The last stages were made
   four to six times wider and the first stages about a quarter of the last, which gives 0.41 ns
   (``cdac_step``, ``settle_ns`` at ss).

Bottom plates not settled at the sampling edge
   The same weak drivers left a -14.7 mV differential offset on the held sample at ss, and the
   sampler SFDR at ss was 72.3 dB. The driver fix above removed it (-0.07 mV, 76.7 dB).

Preamplifier input stand-in too pessimistic
   A 2 um by 1.5 um NMOS in inversion, used as the preamplifier load in the array testbench, gave
   an array gain of 0.9455. The preamplifier cell itself, held in reset, gives 0.9656, so the
   testbenches now load the arrays with the real preamplifiers and the references were set from
   that gain.

Sampler
-------

A stronger boost-capacitor discharge cut SFDR
   Widening the discharge device of the boost capacitor from 2 to 6 um, tried against a gate
   overstress at over-range inputs, lowered SFDR at ss from 76.7 to 66.7 dB and at ff from 84 to
   70.8 dB. The switch then turns off as the boost capacitor collapses, which depends on the
   input. The device was returned to 2 um. The overstress itself is still open: with 0.6 V a side
   beyond the common mode at ff, the boost PMOS devices see up to 2.16 V for a few tens of
   picoseconds at the hold edge. Driving the boost PMOS gate from the boosted node is the likely
   fix.

Converter testbench
-------------------

Ramp simulation too slow for its CPU budget
   The first converter run used the default sparse solver with a 20 ps step ceiling. It took
   253 s of analysis for 100 ns, so the 1.3 us ramp would have needed about 55 minutes. About
   two thirds of the 1,400 transistors are the logic's kit cells. KLU and a 200 ps ceiling cut the
   step count and the factor time by about three, with under 1 mV of difference on the top
   plates over the first 30 ns.

Comparator bank
---------------

Latch clocked too late
   The latch clock was first delayed 0.7 ns behind the preamplifier clock. A fast preamplifier had
   already discharged both outputs to the bottom by then, so decisions were wrong and several
   delay measurements failed. The PMOS-input latch waits for the preamplifier outputs to fall by
   itself, so the added delay was removed.

Preamplifier reset during regeneration
   The preamplifier stop came 0.4 ns after the latch clock and reset the preamplifier while a latch
   was still regenerating, which left a latch output at 1 V. The stop was moved later on a
   long-channel chain.

Slow decisions at ss
   The decision at ss and -40 C first took 2.04 ns. The PMOS threshold there is about 1.05 V, so
   the latch only starts once the preamplifier outputs are below about 0.55 V, and by then most of
   their difference had collapsed. A short-channel, wide latch input pair, a 16 um tail and a weaker
   cross-coupled NMOS brought it to 1.27 ns (``bank_delay`` at ss, -40 C).

Latch memory without its internal-node reset
   Removing the reset of the latch's internal nodes left a memory of the previous decision, so the
   reset was kept.

Cross-coupled NMOS too strong
   At 6 um the cross-coupled NMOS held both outputs low and the latch could not decide
   (``latch_hold`` found 4 errors). It is 1.5 um.

Preamplifier stop never released at ss
   Symmetric long-channel inverters in the stop chain did not recover within the 2 ns clock-low
   time at ss and -40 C, so the preamplifier clock never rose again. The chain is now weak only in
   its asserting direction and is released through a NAND with the latch clock, 0.35 ns after the
   clock falls.

Testbench faults met on the way
   ``latch_hold`` first ran its transient twice (a ``.tran`` line and ``run`` in ``.control``), so
   its second measurement failed. ``bank_offset`` lost its search state to ``destroy all`` and
   could not pass a vector element to ``alterparam``. ``bank_delay`` would have left ``dec0`` at 1
   after the coarse set, so the first fine case would not have toggled. A clearing cycle at -1 V
   now precedes each set.

Conversion logic
----------------

Low-power cells in the mapped logic
   Yosys mapped latches and gates to the kit's isolation cells, because both mapping steps choose
   from the whole Liberty file. The low-power cells are excluded from mapping.

Shared MSB gates
   The four DACs shared one MSB gate with buffers behind it on the path from the hold latches,
   because the design was flattened before mapping. The DAC code module keeps its hierarchy until
   after mapping.

Fine select late at ss
   A minimum flip-flop driving about 30 DAC inputs put the fine select 1.31 ns after the clock at
   ss. The fine-select and comparator clock registers were upsized, which gives 0.78 ns.

Converter at ss
---------------

Top plates not settled at the sampling edge
   The first converter run at ss gave a largest error of 6 LSB with code 26 missing. The held
   sample differed from the input by up to 15 mV, and the coarse DAC codes were still moving when
   the preamplifiers started. The logic cells drove the 30 fF driver input of the DAC MSB with
   edges of 0.8 ns, so the track preset reached the bottom plates only 0.5 ns before the sampling
   edge. Two small inverters now sit ahead of every DAC driver, and the comparator clock leaves
   the logic through a kit delay cell (0.3 ns at tt, 0.6 ns at ss) so that the coarse codes settle
   before the bank is clocked. The input buffers cost about 0.17 ns of DAC settling at ss.

Missing code in slow mode at ff
   With the preamplifiers reset by a fixed-delay stop 1.2 to 1.4 ns after the latch clock, the
   converter missed code 1 in slow mode at ff and made errors of 1 LSB at tt. At half tail
   current an interpolating latch with 6 mV of input had not finished regenerating when its
   preamplifiers were reset, so it kept its previous level. The stop was removed, and the
   preamplifiers now stay in evaluation until the comparator clock falls, as in fast mode. The
   stop had saved 0.7 to 0.9 pJ a conversion in the bank (bank energy testbench at tt: fast 5.80
   and slow 5.50 pJ with the stop, 6.35 and 6.25 pJ without it).

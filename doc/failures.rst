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

==============================================================================
gopiq design notes
==============================================================================

Each note records a design failure met during bring-up, its cause and the
fix. Figures are from the schematic with estimated wire loads.

1. Whole-circuit simulation
===========================

1.1 Co-simulation stalls on wide vectors
----------------------------------------

The logic under d_cosim stalled at time zero, with no time step taken, once
any bit of a 44-bit output vector was set. Icarus under d_cosim mishandles a
vector wider than 32 bits. The outputs of gopiq_cal are therefore split into
a 16-bit control vector and a 28-bit count vector, with one input vector.

1.2 Co-simulation hangs on a second analysis
--------------------------------------------

A deck that ran ``op`` before ``tran`` hung in about one run of six, with
Icarus reporting that the simulation had already run and could not be
reused. Every deck with the logic runs one analysis only. Eight runs of the
same deck in parallel then finished.

1.3 LO edges set the run time
-----------------------------

The first timing of the whole-circuit deck took 1.45 s of CPU per ns, which
put the full run near three hours. Two causes were found. XSPICE devices
lower trtol to 1, and the PULSE breakpoints at every 40 ps LO edge tripled
the time points. The deck now sets ``xtrtol=7`` and ``bypass=1``, and draws
the LO phases from smooth tanh edges of the same 40 ps, which gave 26 points
per ns. The LO also starts 0.26 us before hold is released, and the settling
before the count was cut from 1.5 us to 1.0 us (SETTLE_CLOCKS = 8).

1.4 Looser tolerances falsify the I/Q ratio
-------------------------------------------

reltol of 2e-3 or trtol of 15 cut the run time by two to five, but moved
|Q/I| at the tone from 0.958 to anywhere between 0.87 and 1.09 in a 1.2 us
comparison, which would reverse the sign of the gain count. The default
tolerances are kept.

2. Sign detector
================

2.1 PMOS-input preamp had too little gain
-----------------------------------------

With PMOS pairs and resistor loads to ground, the effective gain from the
sampling capacitor to the latch input was 7.3 and the offset sigma 1.25 to
1.65 mV over 30 samples, because the pairs sat in moderate inversion. The
preamp now has NMOS pairs with loads to vdd, a reset level near 0.95 V and
transmission-gate resets. The gain is 35 at tt and the sigma about 0.3 mV.

2.2 Tail mirrors in triode
--------------------------

The preamp tails carried 21 of their 30 uA because the 1/1 mirror units had
about 0.2 V of drain voltage. The units are now 3/1, and the input reference
sits 0.27 V above a pair replica.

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
was set 0.27 V above a pair replica. Section 2.4 later moved that reference
to about 0.2 V under vdd, which leaves the tails 0.57 V or more.

2.3 Decision checked against the TIA output instead of the caps
---------------------------------------------------------------

The first whole-circuit runs compared each decision with the TIA outputs
interpolated at the sampling instant. At ff_n40C_1v98 one decision on
2.7 mV read as an error, while the TIA outputs carried 8 mV rms of LO ripple
and comparator kick-back that a 0.5 ns output grid cannot place. The bench
now holds each channel's differential cap voltage with an ideal track and
hold on the store phase, which is the charge each comparator decides on.

2.4 Decision errors after a large sample of the other sign
------------------------------------------------------------

With the tone phase moved so that the 32-sample counts resolve the gain
error (section 2.5), the whole circuit gave three decision errors at tt, on
sampled inputs of 3.5, 2.7 and -4.5 mV. Every error followed a sample of
the other sign near 100 mV on the same channel. The sign detector alone,
fed from 50 Ohm sources, decided every small sample right. A first attempt
put 20 kOhm ahead of every track switch, on the guess that LO ripple at the
TIA outputs was aliased into the samples. It left one, two and one errors at
tt, ss_n40C_1v62 and ss_85C_1v62 and was reverted.

A rerun at tt with the bottom plates saved found the cause. The bottom-plate
reset was a transmission gate to a reference near 0.94 V. At that level the
0.42/0.15 NMOS had little overdrive once its body effect was counted, and
the PMOS half, with a threshold near 1 V, never turned on. The difference
of the bottom plates decayed with a time constant of about 25 ns and still
held 5 to 18 mV of the previous sample when store fell. The top plates also
carried about 5 mV of LO ripple. The offset-storage preamp, whose time
constant is several nanoseconds, stored a lagging copy of a residue that
was still moving, so near every zero crossing of the tone the decision
could go wrong.

The bottom plates now reset through 2/0.15 PMOS switches to a reference
0.16 to 0.23 V under vdd. At ss_n40C_1v62 the PMOS keeps 0.4 V of
overdrive and 3.3 kOhm, a reset time constant of about 1.5 ns. The NMOS
preamp pairs accept that input level, with their gates 0.18 to 0.24 V above
their drains and 0.57 V or more across their tails. A poly resistor of
14.2 kOhm at tt (12.1 to 16.3 kOhm over the corners) ahead of every track
switch makes a pole of 2.8 to 4.0 ns with the switch and its cap. That cuts
the LO ripple at the caps by 8 to 11 and still settles within the track
phase. The anti-alias resistor alone had not served, because the reset
residue was the larger cause. These device figures come from operating
points at the four locked corners.

The sign detector bench now reproduces the case: 3 mV samples right after
100 mV samples of the other sign on every channel, driven through a network
fitted to the TIA's output impedance. The LO ripple is the one the function
bench shows at the TIA outputs at tt: 9 mV differential at the LO, 2.6 mV
at three times the LO and 2.2 mV of common mode at twice the LO. In
``signoff sim`` runs at the four locked corners the new circuit checks all
96 planned decisions with no error, on held small samples of 2.3 to
3.1 mV. The largest bottom-plate difference at the sampling instant is 1.4
to 2.5 mV. It is LO ripple that the bottom plates follow, not residue, and
it is part of the held value that the comparator decides on. On the old
circuit the same bench, at tt, held residues of up to 5.9 mV, so only 61 of
the 96 planned samples stayed above 2 mV and the bench fails. The whole
circuit then made no decision error at any locked corner (124 to 127
decisions checked), and the offset sigmas at tt fell from 0.26 to 0.30 mV
to 0.17 to 0.26 mV.

A first version of the bench used 2.5 mV samples with 5 mV of differential
ripple, a figure taken from the review rather than measured. With the
measured ripple the held small samples spread from 1.8 to 2.6 mV, below
the 2 mV bound for up to 11 of the 96, so the samples were raised to 3 mV,
the top of the intended 2 to 3 mV range. No decision was wrong in either
version.

2.5 Gain count too short to resolve the gain error
--------------------------------------------------

With |Q/I| = 0.966 and 2.9 degrees of phase error, 32 samples of the tone
give a gain count of zero for about two start phases in three, so the check
of the gain count against the sign of |Q| - |I| read as unresolved at every
corner. The tone phase of the function bench is now 72.5 degrees, where the
ideal counts of the bench errors read -4 (gain) and +4 (phase), and 65 to
80 degrees give the same counts.

2.6 Sampled input defined by the held charge
--------------------------------------------

The function bench read the top-plate difference at the sampling instant,
and the sign detector bench its source voltages, which left out whatever
the bottom plates still held. Both now read the top-plate difference less the
bottom-plate difference at the instant the bottom plates float (storeb
rising). After charge sharing this is exactly the input of the comparator,
so a residue of the reset can no longer hide between the probe and the
decision.

2.7 Latch too slow on the drawn block
-------------------------------------

The first drawing ran every comparator net as a channel track to a riser at
the right of the slice. On the extracted block sa and sb carried about
70 fF each, 31 fF of it between them, and at ss_n40C_1v62 the StrongARM had
not resolved 10 ns after the clock (72 errors in 90 checked decisions). The
latch rows are now mirror images about the sampler's centre line, with the
cross-coupled pairs on the line and the latch nets on short metal3 risers
beside it. sa and sb carry 11 to 12 fF, 1 fF of it between them, and the
extracted block makes no decision error at any corner.

2.8 Slow clock phases raised the sampled LO ripple
--------------------------------------------------

On the extracted block the 3 mV samples at ss read as low as 1.7 mV. A fit
against the previous sample looked like 0.3% crosstalk between I and Q with
a rotation sign, but with the LO ripple of the bench set to zero it fell to
0.1%, so most of it was ripple sampled at a phase that drifts from sample to
sample. The ripple that reached the held samples grew with the clock
generator's wiring. Its delay chain (l = 1 inverters) drove 20 to 33 fF of
channel tracks on each stage, which stretched the non-overlap gaps from
3 ns to 14 ns at ss_85C_1v62, and dropping only the wiring capacitance of
the clock nets brought the ripple back to the schematic's level. The
mechanism by which the longer gaps let in more ripple was not isolated. The
delay chain and the inner nets of the phase logic now rise on metal3 beside
their own stages (7 to 16 fF a net), the gaps are 5.3 ns at ss, and the
smallest held 3 mV sample is 2.1 mV at every corner.

3. TIA
======

3.1 PMOS pair threshold
-----------------------

pfet_01v8 has a threshold near 1 V, which leaves no room for a PMOS pair at
a 0.45 V input common mode. Narrow short fingers (1/0.15) have the lowest
threshold and leave the tail 0.27 V at ss_n40C_1v62.

3.2 First OTA had too little gain
---------------------------------

A plain two-stage OTA reached a gain of about 15, because the short pair has
a high output conductance and the T network loads the output with about
1 kOhm. The gain trim then moved only 0.08% per code. The first stage is now
a folded cascode with compensation into the fold nodes, and the T network is
uneven (350 Ohm in, 1.5 kOhm out).

3.3 Output common mode 44 mV high
---------------------------------

The first CMFB had too little gain and a 66 uA built-in imbalance. A 4:1 pair
steering 10 times larger sinks against 565 uA sources holds the output
common mode within 7 mV.

3.4 Phase margin of 39 degrees
------------------------------

With 1.8 pF of compensation and a feedback factor near 1 at high frequency,
the differential margin was 39 degrees. The compensation is now 2.7 pF.

3.5 Common-mode loop hidden from the probe
------------------------------------------

The CMFB sense sits inside the OTA, so a probe at the outputs cannot break
that loop. Its margin is taken with Blackman's formula instead.

3.6 OTA noise six times its budget
----------------------------------

The OTA input noise is about 18 nV/rtHz at 1 MHz against a 3 nV/rtHz budget,
and the noise figure estimate reads 21 dB against 10 dB. Flicker noise of the
NMOS fold sinks gives 85% of it. Sinks and drivers of 1 um length cut it to
12.8 nV/rtHz but dropped the differential margin to 32 degrees, so the change
was reverted. The row stays on the pending list until the OTA is reworked.

4. Receive path
===============

4.1 LO ripple on the TIA inputs
-------------------------------

Conversion gain first read 21.5 dB at tt. The OTA cannot hold its inputs at
433 MHz, and nothing returned the RF and LO currents at the mixer outputs, so
about 140 mV peak to peak of LO ripple sat on the TIA inputs. About 11 pF of
MIM capacitance from each mixer output to vss raised the gain to 29.3 dB.

4.2 T-switch and LO buffers
---------------------------

The T-switch read 12.7 Ohm with 12 fingers of 10/0.15 per series device, and
24 fingers bring it to 6.3 Ohm. With a P/N ratio of 2.5 in both LO buffer
stages the duty was 26.1% and adjacent phases overlapped by 25 ps, which
rebalanced stages fixed. C_ac fell to 38.6 pF at the low-cap corner with 24
units, so it has 26.

4.3 IM3 below the solver floor
------------------------------

At reltol 1e-3 every 1 MHz bin held about 0.1 mV of solver noise, and the
IM3 slope came out negative. At reltol 1e-4 the floor is a few uV, still too
close to IM3 outputs of 15 to 68 uV for a valid slope. gopiq.linearity prints
no IIP3 unless both outputs show a slope between 2.5 and 3.5 dB per dB, so
the iip3 row reads as not measured.

5. Tool traps
=============

The traps below were met while writing the benches.

- Brace expressions such as ``{flo+10e6}`` inside a B-source formula
  evaluate wrongly, so the decks use named parameters there.
- ``let i = ...`` clashes with the built-in constant ``i``, and wrdata then
  writes nothing.
- ``wrdata`` of vectors made with ``vector(n)`` in a transient plot writes
  garbage, and loop state is lost at each new plot unless kept in the const
  plot.
- ``meas`` prints lines of the form ``name = value``, which the sign-off
  command records as figures.
- Zero-amplitude PULSE sources still force their breakpoints.

==============================================================================
gopiq design notes
==============================================================================

Each note records a design failure met during bring-up, its cause and the
fix. Figures up to section 8 are from the schematic with estimated wire loads,
and those of section 9 from the drawn and extracted TIA pair.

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
\|Q/I\| at the tone from 0.958 to anywhere between 0.87 and 1.09 in a 1.2 us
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

With \|Q/I\| = 0.966 and 2.9 degrees of phase error, 32 samples of the tone
give a gain count of zero for about two start phases in three, so the check
of the gain count against the sign of \|Q\| - \|I\| read as unresolved at every
corner. The tone phase of the function bench is now 72.5 degrees, where the
ideal counts of the bench errors read -4 (gain) and +4 (phase), and 65 to
80 degrees give the same counts.

2.6 Sampled input defined by the held charge
--------------------------------------------

The function bench read the top-plate difference at the sampling instant,
and the sign detector bench its source voltages, which left out whatever
the bottom plates still held. Both then read the top-plate difference less
the bottom-plate difference at the instant the bottom plates float (storeb
rising), so a residue of the reset could no longer hide between the probe
and the decision.

On the extracted block the plates of the I and Q samplers, whose two
inputs on each side are the same net, are alike for LVS and keep no name,
so that probe could not be read. Both benches now read minus the
bottom-plate difference while share joins the top plates, up to its fall,
where the comparator latches. The bottom plates float from storeb's rise,
so this difference is the charge taken at that instant over the plate
capacitance, with the parasitics of the bottom-plate nets included, and is
exactly what the comparator decides on. An error made while share is high
is no longer told apart from one made at the sampling instant.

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

3.7 Resistor fold sinks expose the cascodes
-------------------------------------------

In .noise the kit's NMOS channel noise has 1.7 to 2 times the shot-noise
power. Every current into the fold and o1 nodes is therefore carried by poly
resistors where possible: 1 kOhm fold sinks and 4.2 kOhm top resistors
behind PMOS cascodes. The NMOS cascode gate noise then reaches the input
divided only by gm(pair) times the fold resistance, about 3. At 600 um2 the
cascodes gave 1.5 nV/rtHz each at ss_85C_1v62 but put about 3 pF on the
fold nodes and cost the phase margin, so they are 200 um2 (1.7 nV/rtHz
each). The noise figure is 9.5 dB at ss_85C_1v62, with the pair's own noise
the largest share.

3.8 First-stage common mode on the cascode gates
------------------------------------------------

With resistor sinks the drivers cannot mirror the fold sinks. A comparison
of the o1 common mode with a driver finger at the drivers' density drives
the NMOS cascode gates, which move the fold voltage and so the sink
current. The drivers keep their current and the loop's noise is common
mode. Its integrating capacitance is the cascode gate capacitance: with
600 um2 cascodes the output CMFB margin fell to 15 degrees, and with a
10 uA comparison it was 37 degrees at ss_n40C_1v62. The comparison runs
at about 40 uA. Its first sense device sat in triode under a PMOS diode of
high Vsg and held g1cm 36 mV above the reference at ss_n40C_1v62, which set
the drivers 12% high and the output common mode 83 mV under vcm in the
powerup bench. Long comparison devices, a wide PMOS diode and 15 driver
fingers at 25 uA each keep the output common mode within 8 mV of vcm there
and at ss_85C_1v62.

3.9 Fold-node compensation no longer sets the crossover
-------------------------------------------------------

With the low-resistance, high-capacitance fold nodes, compensation into
them gave crossovers near 180 MHz and negative margins from 2.7 to 4.5 pF.
The compensation (6.3 pF) now goes into the PMOS cascode sources, and
3 pF across the o1 nodes takes the loop gain down above 50 MHz. The
differential margin is 48 to 64 degrees over the corners.

3.10 Noise bench operating point from a transient
-------------------------------------------------

An ideal current source into the on T-switch made every operating-point
step fail at ff_n40C_1v98, and ngspice's transient fallback left the 1 uF
coupling capacitors unsettled, so the TIA inputs sat near 0 V. The
T-switch is now fed from a voltage through 100 Ohm, and the bench turns
the fallback off so that a failed operating point stops the run.

3.11 Gain trim short of the bench error and its mismatch
--------------------------------------------------------

The first TIA-pair mismatch run (30 samples at tt, tia_mismatch bench) gave
a Q/I gain sigma of 1.0%, while the gain trim reached only -6.4% to +5.9% of
\|Q/I\| at 1 MHz and the bench error already took 4.3% of the upper side.
The 1.41 um output arms of the T network were the largest term: their heads
and bodies each mismatch by about 0.7%, and the T network passes 0.9 of it
to Rt. The arms and the fixed shunt are now pairs of 5.73 um resistors, and
Rt spans 2700 to 3300 Ohm over the codes (-8% to +8% of \|Q/I\| at 1 MHz,
0.17 to 0.27% per code).

3.12 Mismatch of m-copied devices
---------------------------------

The kit divides each device's mismatch draw by the square root of its own
mult parameter, which an instance's m does not set. The OTA's input pair
of 640 copies of 1/0.15 therefore drew the offset of a single finger, and
the TIA outputs showed offsets of 245 mV sigma (an OTA offset of about
20 mV times the DC noise gain of 12). Every m-copied device outside the
drawn sign detector now carries mult equal to m, which gives the sigma of
m independent copies. With it the TIA output offsets are 11 and 9 mV sigma.
Note that the DC noise gain is near 13 in the receiver too: 2 mV at the I
OTA's input moved the I output by 27 mV in a tt transient of the whole
receive path.

3.13 I and Q tails from small bias diodes
-----------------------------------------

After the OTA rework the Q/I phase sigma from TIA mismatch was 0.55 degrees.
About 0.4 degrees came from the I and Q tail currents, which follow 10 uA
diodes of two 4/0.5 units and 4/2 NMOS mirrors, about 4% apart: the loop gain
at 1 MHz, and with it the lag of each TIA, follows the tail. The TIA biases
are now 40 uA into eight units, from mirrors of four units, and the phase
sigma is 0.43 degrees and the gain sigma 0.39%.

3.14 Phase trim also moves the gain
-----------------------------------

Three attempts were made on the trim_rotation row (at most 0.01% of \|Q/I\|
per phase code). The I TIA's output lags its ideal by its loop gain at
1 MHz, which the ladder's R*C = Rt*Cf does not copy.

1. Old OTA, ladder R*C = 1.3 Rt*Cf: 0.0002% at tt, from 0.024%.
2. Reworked OTA, whose lag is about twice as large and spreads more over
   the corners, R*C = Rt*Cf: 0.035 to 0.053%.
3. Reworked OTA, R*C = 1.6 Rt*Cf: 0.001 to 0.021%. The lag falls with the
   loop gain (most at ss_85C_1v62) while the ladder's lead grows with the
   resistor and capacitor corners (most at ff_n40C_1v98), so no single
   ratio meets 0.01% at both.

The row stays pending at 0.021% (ss_85C_1v62). It also widened the phase
trim to -5.0 to +5.0 degrees at 1 MHz.

3.15 Phase trim cover
---------------------

The trim_cover_phase row asks that the phase trim keep 1% (of a radian)
beyond the mean need less 3 sigma of TIA mismatch. Its bench applies the
whole 3 degrees of LO skew to the Q input current, so the mean need at tt
is 4.3 degrees: the skew, and about 1.1 degrees from the Q pole that the 5%
resistor error moves (trims bench at mid codes). Three attempts:

1. Reworked OTA as first built: -2.7% (phase sigma 0.55 degrees).
2. Ladder lead of 3.14, which widens the range to 5.0 degrees: -1.8%.
3. 40 uA I/Q biases of 3.13: -1.1% (mean 1.2%, sigma 0.77%).

The row stays pending. In run C the whole receiver read a phase error of
2.65 degrees at tt at mid codes, so the bench's full 3 degrees of skew is
about 1.4 degrees more than the mixer passes on. The model will take the
mixer's phase error from a transient with the skewed LO and settle which
need is right.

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

4.4 What filled the IM3 bin
---------------------------

Three things besides IM3 filled the 1 MHz bin of the old bench. They were
found with the receiver at tt and -25 dBm tones, fitted over 1 us windows
slid in 100 ns steps.

- Adaptive steps give every LO period its own grid, so the solver's error
  does not repeat with the LO and spreads into the 1 MHz bin. With no tone
  the bin read 150 to 500 uV at reltol 1e-3 and 3 to 10 uV at 1e-4, against
  IM3 of 20 to 60 uV.
- Tones switched on at once leave a tail of their 118 mV output that decays
  with the 63 ns TIA pole. The even-order shift of the input common mode
  (about 3 mV) settles with about 130 ns. A window opened 300 ns after the
  switch-on read 347 uV, and one opened 400 ns after read 72 uV.
- A 1 us window holds 432.92 LO periods, so LO ripple leaks into the bin.
  At the TIA inputs this gave about 3 uV.

The bench now runs one transient per record (no tone, two tones at -28 dBm
and at -25 dBm, and the in-band tone) on a fixed step of 1/64 LO period with
the truncation-error control switched off, so every LO period is computed
on the same grid. The tones rise on a 250 ns raised cosine, the window opens
at 0.6 us, and every record is averaged over one LO period before the fit.
The no-tone record then reads about 0.1 uV.

A fixed grid is itself a distortion. The trapezoidal rule gave 72, 20, 63
and 42 uV of IM3 on out_i on grids of 1/48, 1/64, 1/96 and 1/128 LO
period. Gear integration converges steadily, with 37 uV at 1/64 and 41 uV at
1/128, against 44 uV from adaptive steps at reltol 1e-5. At 1/64 the bench
therefore reads IM3 about 1.7 dB low and IIP3 about 0.9 dB high at tt. The
no-tone record cannot show this error, because it needs the tones.

Four receivers side by side in one transient cost 1.65 times as much per
receiver as one receiver alone (12.8 CPU minutes at tt), so the four records
run one after the other from their own operating points.

With the floor gone, the slope check still fails at every corner. The table
below gives the worst output of each corner from the linearity bench at
commit 97cca7c.

==============  ============  =============  ===============  ===============
Corner          Floor (uV)    Margin (dB)    IM3 slope (q)    IM3 slope (i)
==============  ============  =============  ===============  ===============
tt_27C_1v80     0.14          36.7           3.91             3.79
ss_85C_1v62     0.014         56.3           4.34             2.06
ss_n40C_1v62    0.54          36.0           4.01             3.77
ff_n40C_1v98    0.70          22.8           1.39             0.76
==============  ============  =============  ===============  ===============

At tt, ss_n40C_1v62 and ff_n40C_1v98 the IM3 phase is the same at both
levels within 2 degrees, so the bin holds one coherent odd-order product
and no floor or tail. A slope away from 3 then means that fifth-order terms
(or the distortion of the fixed grid) are as large as the third-order term
at -28 and -25 dBm, which fits an IIP3 of +11 to +22 dBm. At ss_85C_1v62 the
phase turns by about 170 degrees between the levels, and a 2.2 us run of the
-28 dBm record showed the IM3 phasor drift by 1.5 uV as the window moved,
against 6 to 9 uV of IM3.

4.5 IIP3 after the OTA rework
-----------------------------

With the reworked OTA of section 3 the same bench reads IM3 of 0.5 to
3.2 mV instead of 10 to 40 uV, slopes of 3.13 to 3.35 dB per dB, floor
margins of 57 to 87 dB, and an IIP3 of -3.1 dBm (ss_n40C_1v62) to -0.9 dBm,
against -5 dBm. The old OTA gave +11 to +22 dBm. The cause of the drop was
not isolated; the plan ties this figure to the loop gain at 10 and 19 MHz,
which the new compensation changed. The row is met with 1.9 dB to spare at
ss_n40C_1v62, far less than the plan's estimate of +14 dBm.

At ss_n40C_1v62 the grid was checked once outside CI: 1/48, 1/64 and 1/128
of the LO period read -2.68, -3.08 and -2.95 dBm. The bench keeps 1/64,
which agrees with 1/128 within 0.14 dB, under a tenth of the margin. The
window then moved from 0.6 to 0.5 us after the start, which changed IIP3 by
0.02 dB there and 0.06 dB at ff_n40C_1v98 and brought the bench under
8 CPU minutes a corner.

5. Crossed corners
==================

Each block's shortest bench was run outside CI, with signoff sim and the
configuration signoff/crossed/gopiq_crossed.toml, at corners that the
specification's ranges allow beyond the locked four: ss at -40 C and
1.98 V, ff at 85 C and 1.62 V, and tt at 27 C and 1.8 V with the resistors
and capacitors at each end (both high, both low, and each crossed). The
T-switch, mixer and sign detector rows are from the first of these runs,
the sign detector then on its schematic. The TIA rows were rerun on the
OTA of section 9.9, with the noise figure taken against a 290 K source.
The results are given in the following table, with the locked corners'
spread beside them (run L for the TIA rows).

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Bench, figure
     - Crossed corners
     - Locked corners
     - Result
   * - tswitch, Ron
     - 5.2 (ss cold, 1.98 V) to 7.8 Ohm (ff hot, 1.62 V)
     - 3.4 to 8.9 Ohm
     - inside
   * - mixer, Ron and duty
     - 8.3 to 13.5 Ohm, 24.83 to 24.99%
     - 5.0 to 17.1 Ohm, 24.61 to 24.89%
     - inside
   * - signdet, decisions
     - 0 errors, 96 of 96 checked at all six
     - 0 errors, 96 of 96
     - met
   * - stability, pm_dm and pm_cm
     - 50.1 (ss cold, 1.98 V) to 62.5 deg; 85.1 to 93.6 deg
     - 50.0 to 62.0 deg; 77.9 to 90.7 deg
     - met
   * - noise, nf
     - 5.58 to 9.32 dB (ff hot, 1.62 V)
     - 5.29 to 9.59 dB
     - met, 0.68 dB to spare
   * - powerup, startup
     - 0.88 to 2.16 us
     - 0.71 to 2.24 us
     - met
   * - trims, gain and phase step
     - 0.219 to 0.359%, -0.215 to -0.182 deg
     - 0.212 to 0.313%, -0.210 to -0.183 deg
     - met
   * - trims, trim_rotation
     - 0.0009 to 0.017%
     - 0.0015 to 0.033%
     - pending, as at the locked corners

Nothing stopped working. ff at 85 C and 1.62 V, the worst corner for the
noise figure, is now a row of its own in signoff/gopiq_hot.toml, with tt
at 85 C and 1.62 V.

5.1 With the drawn TIA pair
---------------------------

The TIA pair's shortest benches were run again at the same six corners
with the OTA, gain trim and phase trim drawn and extracted, by signoff sim
outside CI, on the OTA of section 9.9. The OTA's netlist had its fingers
merged (layout/extract.py) and the trims were extracted by signoff. The
results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Bench, figure
     - Crossed corners
     - Row
     - Result
   * - stability, pm_dm and pm_cm
     - 49.7 (ss cold, 1.98 V) to 62.7 deg; 78.0 to 90.7 deg
     - 45 deg min
     - met, 4.7 deg to spare at ss cold, 1.98 V
   * - noise, nf
     - 5.58 to 9.32 dB (ff hot, 1.62 V)
     - 10 dB max
     - met, 0.68 dB to spare at ff hot, 1.62 V
   * - trims, gain and phase step
     - 0.217 to 0.353%, -0.255 to -0.210 deg
     - 0.1 to 0.4%, -0.3 to -0.05 deg
     - met
   * - trims, trim_rotation
     - 0.076 to 0.115%
     - 0.01% max
     - pending, as at the locked corners (section 9.5)
   * - powerup, startup
     - 0.47 to 2.16 us
     - 20 us max
     - met

6. Tool traps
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

7. Calibration logic flow
=========================

7.1 Signed count ports stop the timer
-------------------------------------

With Yosys's own reader, the synthesised netlist kept phase_count and
gain_count as signed output ports, and OpenSTA's Verilog reader stopped at
that declaration (STA-0171) when the flow loaded the netlist. The flow now
reads the RTL with slang (SYNTH_HDL_FRONTEND = slang), which writes them as
plain vectors. The RTL is unchanged.

8. Calibration model
====================

8.1 One-period fits need a step limit
-------------------------------------

The receiver decks ran with ``xtrtol=7``, ``bypass=1`` and no step limit,
which the whole-circuit bench needs for its run time. Fitted over one IF
period, Q/I of the same receiver at mid-scale codes then moved by 1 to 2%
and 0.5 degree from one window start to the next, and by as much again
between tolerance settings, which is the whole error budget of a 45 dB
calibration. The low-pass residual of the fit was 0.9 mV. With a 20 ps
step limit and ngspice's own tolerances the residual fell to 0.05 mV, and
windows from 0.45 us on agreed within 0.05% and 0.05 degree. Gear
integration shifted the phase by 0.35 degree, and reltol of 1e-4 or 2e-4
moved it by a further 0.1 degree at twice the run time. The model's mixer
run and the receiver runs of the calibration and agreement benches use the
step limit and the default tolerances. The function bench keeps its own
settings, because it counts decisions and reads no ratio. The earlier
transistor figure at mid-scale codes (30.2 dB at tt, run D) came from the
loose settings, and its \|Q/I\| was 1.3% low.

8.2 The mixer's phase depends on its load
-----------------------------------------

Loaded by resistor and capacitor stand-ins for the TIA inputs, the skewed
mixer gave a Q/I phase of 0.7 to 3.3 degrees and a gain ratio of 0.98 to
1.03, depending on the stand-in. The mixer run of the model is therefore
the receive path at mid-scale codes with the real TIA pair and the sign
detector's capacitance, and the mixer factor is Q/I of that run over Q/I of
the AC model at mid-scale codes. The running sign detector is left out of
it: at tt the whole circuit gave \|Q/I\| of 0.9733 and 3.143 degrees with the
comparator clock running and 0.9729 and 3.138 degrees with it stopped. The
agreement bench compares the model with the whole circuit, sign detector
and clock included.

8.3 Stepper rules from the model's sweep
----------------------------------------

The stepper as planned failed the model's sweep in three ways. With 0.3 mV
of decision noise, counts near the null read 2 to 6 at random, so a found
null reopened every few windows and 9% of the runs timed out at tt. Codes
found while the other code was elsewhere froze at 41.8 dB, because a gain
code turns Q by about 0.1 degree and moves the phase null with it. And the
3200-sample setting could not finish its coarse and unit steps within
5 ms. The rules added, in the model and the logic alike, are a null band
of samples/400, a found code that holds while its count stays within two
bands, a freeze only after one more window read at the found pair, coarse
steps again when a count exceeds four bands, adjacent-sign pairs that must
sum to four unit bands or less, and a null that runs into an end closed by
that end. The windows are now 800 samples while either code is coarse and
800, 1600 or 2400 samples after, and between two and four bands a unit
step moves two codes. Fail is asserted with done when a frozen code sits
against an end, so a push during the coarse search no longer fails a run
that ends inside the range. The attempts, each a sweep of 1920 runs a
corner, were:

1. As planned, with the review's adjacent-sign rule: 237 runs unsettled at
   tt, 174 of them timed out.
2. Null band, hold band, confirming window, fail with done, unit windows
   1600, 1600 and 2400: 15, 2, 30 and 136 unsettled at tt, ss_n40C_1v62,
   ss_85C_1v62 and ff_n40C_1v98 (with the trims of section 8.4).
3. Coarse steps again beyond four bands, small adjacent pairs, nulls closed
   by an end, 800-sample coarse windows: 0, 0, 5 and 0, all five at
   ss_85C_1v62 with the 2400-sample setting or the 800-sample one.
4. Two-code unit steps, the model's AC deck repaired (section 8.5), and
   no adjacent-sign closure while a stretch of zeros is known, after one
   run at ss_85C_1v62 froze at 44.8 dB on a noisy pair beside a null of
   three zeros: no run unsettled at any corner in the sweep of the final
   trims, settle 2.8 to 3.1 ms, the last freeze at 4.4 ms and the lowest
   image rejection at freeze 46.5 dB (rerun from the block runs of that
   model bench with ``gopiq.startup.sweep``; the CI figures are in the
   README).

That last run also showed a hole in the settle figure: it froze at 2.4 ms
below 45 dB, and its length of freeze plus 1 ms was under the 5 ms limit.
Every model run now lasts to 1 ms past the 5 ms time-out, so a run that
ends below 45 dB or with fail set counts 6 ms.

8.4 Trim ranges short of the sign pairs
---------------------------------------

With the model's sweep over all four sign pairs, the best codes of
Q resistors 5% low with lo90 early reached gcode 63 and pcode 3 at tt, and
at ff_n40C_1v98 the best image rejection within the range was 48.8 dB.
Three effects add up there: the 5% resistor error, a mixer gain that falls
by 1.6 to 2.2% with the early skew, and the phase that the gain trim adds
as it moves the Q feedback pole (about 0.1 degree a code). The gain trim
now spans Rt of 2600 to 3400 ohm and the phase trim 6.5 degrees each way,
which puts every best code between 11 and 58 at every corner. The first
widening lengthened the T network's input arm and fixed shunt, which
weakened their load on the summing node and cut the worst differential
phase margin from 47.5 to 42.9 degrees at ss_n40C_1v62. The range now comes
from a bank of 1.34 times the conductance with the arm at 350 ohm, which
loads the summing node as before at mid scale, and the margin is back at
47.4 degrees. The steps
grew to 0.23 to 0.33% and 0.19 to 0.22 degree a code, and the phase trim's
change of \|Q/I\| per code rose to 0.029% at worst.

8.5 Two TIA pairs on one bias block
-----------------------------------

The model's AC deck first ran both TIA pairs (Q resistors 5% low and 5%
high) from one gopiq_bias, whose TIA bias outputs are currents, so each
OTA ran at half its bias. The model then put the gain code's step at 2.4%
over 14 codes where the transistors moved by 4.2%, converged at tt to
codes that it rated at 51.6 dB, and the whole circuit read 43.2 dB there.
The mid-scale agreement was still 0.4 dB, which is the failure that review
item R6 describes. Each pair now has its own bias block, and the model's
AC runs reproduce the transistors' step from mid scale to those codes
within 0.02% and 0.02 degree.

9. Drawn TIA pair
=================

9.1 A bench error inside a drawn block
--------------------------------------

The 5% error of the Q feedback resistance was a parameter of the gain trim
network, which scaled every resistor length. A drawn block has fixed
lengths, and its extracted netlist takes no parameter, so the error could
not follow the network into layout. A first fix put the error round the
network inside gopiq_tia with ngspice's ``.if``, but with the kit's
parameter files loaded every ``.if`` ends in "Formula() error" and a fatal
error. The error now lives in the benches: a 0.35 um poly resistor of
19 Rt (56.44 um, 57.1 kOhm at tt) across each Q feedback path lowers the Q
transimpedance by 5% at mid scale, and by 4.4 to 5.6% over the gain codes.
Where the sign pairs need the Q/I ratio 5% high, a resistor of 20 Rt across
each I path gives it. The whole-circuit benches reach the Q TIA's summing
nodes by their flattened names (``xdut.xrx.bqp``). Against the scaled
network, the trims bench at tt moved the gain step from 0.298 to 0.284% a
code, pm_dm stayed at 54.7 degrees, and the model's settle time at tt was
2.71 ms against 2.82 ms.

9.2 Unit segments and the kit's resistor model
----------------------------------------------

The resistor model that signoff loads is not the one in the kit's per-device
model files. At tt it gives one head of 963 Ohm and 995 Ohm/um for 0.35 um
poly, 278 Ohm and 230 Ohm/um for 1.41 um and 73 Ohm and 56.6 Ohm/um for
5.73 um, read from a DC run of two lengths each. The ladder was first drawn
with 12.495 um units from the per-device file's figures, which made every
arm 1.7% long. The unit is now 12.265 um, which keeps an arm at 26.33 kOhm.
A leg is four units, exactly two arms, so its switch (about 340 Ohm) is no
longer compensated; that is a 0.6% error of each 2R. In the gain trim the
bank's halves stay single resistors, because every extra head adds about
1 kOhm to a 0.35 um half and would have bent the binary steps by 4%.

9.3 Simulating the drawn blocks
-------------------------------

The OTA is drawn as about 2,000 fingers. Magic's netlist gives each finger
its own device, and with it the stability bench ran past 30 minutes a
corner. ``layout/extract.py`` extracts the same layout with Magic's
aggressive merge, so each array of parallel fingers becomes one device with
m and mult, and leaves out dummies whose terminals all sit on one net,
because Magic gives a merged dummy the diffusion of its whole strip (up to
207,000 um2 of source area on the input pair's dummies). Its netlist is the
``extracted`` view of the OTA in its own configuration, where signoff
checks that it matches the schematic and
holds Magic's capacitance. The OTA labels its inner nets, so that the
stability bench still reaches the CMFB gate ``gcm``. With the merged OTA
the stability bench takes about 4 minutes a corner.

9.4 Margins before drawing
--------------------------

The design targets were gain 27 dB, nf 9.5 dB, iip3 -4 dBm, pm_dm 50
degrees, pm_cm 60 degrees and power under 9.5 mW at tt, at every locked
corner. pm_cm (75 degrees at worst), power (9.14 mW) and iip3 (-3.38 dBm)
already met them. The attempts on the rest were:

1. pm_dm, baseband capacitors of 8 units instead of 6 to lower the feedback
   factor: 47.2 degrees at ss_n40C_1v62, from 47.4.
2. pm_dm, ladder capacitors 20% smaller: 47.5 degrees.
3. pm_dm, Miller capacitors of 8 units, or the o1 capacitor doubled: 49.6
   and 48.9 degrees. Both together gave 52.2 degrees, and 9 Miller units
   51.3, but the first stage's lower bandwidth let the out-of-band tones
   through: IIP3 fell to -9.0 dBm at ss_n40C_1v62 with an IM3 slope of 3.6,
   beyond the locked -5 dBm.
4. nf and gain, mixer switches of 18 fingers instead of 12 with the LO
   buffers scaled: nf 9.23 dB and gain 27.4 dB at ss_85C_1v62 (9.55 and
   26.5 dB before), the mixer's on-resistance 11.9 Ohm (18.3 before) and
   pm_dm unchanged. It meets both targets, but the whole circuit (the
   decisions under the larger LO kick, the calibration bench and the LO
   drive power) was not run with it within this work, so it was not taken
   yet.

The pm_dm target is missed, with 47.4 degrees on the schematic at
ss_n40C_1v62 as its best figure that keeps the locked IIP3; the worst
differential loop is the I TIA with the mixer switches off, where the
feedback factor is highest. The drawn blocks were drawn on the circuit as
it stood.

9.5 Drawn ladder moves the gain with the phase code
---------------------------------------------------

With the phase trim drawn, the trims bench at tt_27C_1v80 read a phase
step of 0.232 degree and a change of \|Q/I\| of 0.092% a code, against
0.197 degree and 0.0013% for the same ladder as a schematic in the same
run (the OTA and gain trim drawn in both). Over the locked corners the
change is 0.059 to 0.123% a code, against the project's 0.01%. The
extraction puts about 185 fF across every arm and 95 fF across every leg,
close to 5% of each element's MIM capacitance and mostly Magic's
metal3-metal4 overlap inside the MIM units, which the kit's MIM model may
already hold. That ratio keeps the R-2R division and adds about one degree
of lead, which alone does not explain an 18% larger step. The trims deck
of that run was then rerun in ngspice with the ladder's wiring capacitors
edited: with all of them removed it gave exactly the schematic's 0.197
degree and 0.0013%, so the cause is the drawn wiring and not a device or
a connection. Without the capacitors across the MIM units alone it gave
0.227 degree and 0.079%, without those to the supplies 0.207 degree and
0.025%, and without those between signal nets 0.217 degree and 0.053%. The
row stays pending with these figures, and the ladder's lead (section 3.14)
must be set again against the drawn block, or its ground and coupling
capacitance made equal on every node.

9.6 Whole circuit on the extracted leaves and the CI budget
-----------------------------------------------------------

With the three leaves' merged netlists in gopiq.toml, a whole ``.ci/run``
(run H) was started on commit 51f0988 and stopped after 32 minutes. By then
the conversion bench had used 29 CPU minutes a corner without finishing,
where run F's table gives 10 to 13, and the calibration bench's mixer
transient 13 to 15 CPU minutes, where run F's whole calibration bench took
15 to 16. The leaves were therefore taken back to schematics in gopiq.toml
and run I started. Run I ran as slowly: calibration 44 to 48 minutes a
corner and conversion 30 to 39, with the schematic leaves. On the first
0.25 us of the conversion deck at ss_85C_1v62, run F's own commit took 101
CPU seconds on this machine, this commit with schematic leaves 110, and
with the three leaves extracted 134, and swapping any one extracted leaf
back to its schematic saved only 0 to 6%. Most of the gap to run F is
therefore this machine's, and the extracted leaves cost about 1.2 to 1.3
times their schematics.

With the extracted leaves the model rated its codes at 53.7 to 61.9 dB
(gcode 42 and pcode 42 at tt, 45 and 42 at both ss corners, 35 and 45 at
ff_n40C_1v98), but run H was stopped before their transistor runs.
gopiq.toml now runs the leaves as their schematics with the estimated wire
loads of run F, kept in ``spice/estimated/`` and added by make, because the
drawn schematics themselves must carry no ideal capacitors for LVS. The
extraction shows those estimates to be low on the OTA's inner nodes (the
fold nodes carry 350 fF against 30 fF estimated, o1p and o1n about 220 fF
against 15 fF), so the whole-circuit rows hold on the schematic and the
drawn blocks are judged by their own pm_dm rows. Bringing the benches'
CPU time within the budget on this machine, and then the extracted leaves
into the whole circuit, is the open item of this work.

9.7 CPU time of the benches
---------------------------

On this machine one corner of the function bench took 36 CPU minutes and
the calibration bench 26.5 (``signoff sim`` at tt_27C_1v80 with KLU, four
to eight runs beside). Summed over the benches and corners of one CI run,
the single runs of that kind came to about 580 CPU minutes, over 100
minutes of wall time on eight logical cores. The
following were tried on the benches, each against the same run with its
old setting.

- KLU in place of Sparse 1.3. The first 2.3 us of the function deck took
  285 s against 375 s, and at tt_27C_1v80 the benches printed the figures
  of run I: irr 53.314 dB at codes 43 and 42, gain 29.105 dB, iip3
  -1.2773 dBm, power 9.137 mW with no decision or tally error, startup
  2.14 us. KLU is set in the function, conversion, linearity, powerup,
  offset, receiver and mixer decks and in the TIA block run; the short AC
  decks and those with a .noise analysis keep Sparse 1.3.
- ``noopiter`` in the TIA block run. Each of its 129 operating points
  failed its first Newton try and ended in gmin stepping; starting there
  gave the same transfers to the printed six digits at all 128 codes, and
  took 3.6 s of analysis against 5.8 s on the first eight codes.
- The model, calibration and agreement benches now start their block runs
  side by side, each ngspice single-threaded in its own folder, and the
  agreement bench its whole-circuit run with them, since that run needs
  no block result. The model bench's two mixer runs no longer follow each
  other. This saves no CPU time but shortens the longest single benches
  at the end of the run.
- The conversion bench measures the antenna port alone, in 1.4 us instead
  of 2.8 us. The calibration port's gain is now printed by the
  calibration bench from its whole-circuit run, which already carries the
  calibration tone in calibration mode, and the project's gain_cal row
  holds it to the 26 dB of the gain row at every corner. That run has the
  tone at -35 dBm and a 1.01 MHz IF, the bench errors and the model's
  codes, where the old bench had -40 dBm at 1 MHz and mid-scale codes; at
  tt_27C_1v80 the calibration port read 29.096 dB there against 29.105 dB
  in the old bench. At tt_27C_1v80
  the antenna port alone read 29.177 dB to I and 29.226 to Q, against
  29.244 and 29.248 in the first half of the two-port run; the
  difference is the time grid, as below.
- ``.ci/run`` starts the drawn blocks' four configurations once the
  whole circuit's configuration has reached its agreement bench, one of
  its last, instead of at its start. Started at once beside it, they
  slowed its first benches; started at the lowest priority, they stood
  almost without CPU for as long as it kept every core busy, which would
  have run their benches into their time-outs.

These were tried and not taken:

- A step limit of 40 ps in the mixer run moved \|Q/I\| by 0.14% and its
  phase by 0.08 degree from the 20 ps run; 10 ps moved them by 0.04% and
  0.04 degree. The 20 ps limit stays.
- ``bypass=1`` in the mixer run moved \|Q/I\| by 0.75% and the I amplitude
  by 0.9%, so the image-rejection runs keep it off. The conversion bench
  has bypass on: with a 100 ps step limit and bypass on or off, its gains
  moved by up to 0.07 dB from the bench's own figure at tt, which is the
  scatter of that measurement between time grids.
- A linearity grid of 1/48 of the LO period in place of 1/64 saved 31%.
  At tt_27C_1v80 it read IIP3 0.07 dB lower, but at ss_n40C_1v62 0.26 dB
  higher (-2.96 against -3.22 dBm), so the grid stays at 1/64.
- In the function bench, trtol 15 or reltol 2e-3 saved 45% but moved the
  I amplitude from 159 to 152 mV and both counts, so they are not taken.
  A step limit of 100 ps kept both checks at zero errors and the power at
  9.137 mW, moved the phase count from 2 to 6, and saved nothing.
- The gain-trim fault (gaintrim_bit4) could be caught by the trims bench's
  gain-step row, which read 1.44% a code with it at tt against at most
  0.4, in four short AC runs instead of four model benches. It stays on
  the settle row, because one circuit fault must move a figure of the
  model.

9.8 One model run short of 45 dB at ss_85C_1v62
-----------------------------------------------

Run J, the first whole run to reach the model bench at every corner since
the bench errors moved into the benches and the leaves' schematics took
their drawn segments (sections 9.1 and 9.2), read settle 6 ms at ss_85C_1v62 against at most 5; the other
corners read 2.91 to 3.22 ms. Of the model's 1920 runs there, one (pair
r_low_early, period setting 1, offsets all_plus, start phase 8 of 32)
froze at codes 48 and 16 with 44.58 dB and so never holds 45 dB; the
other 1919 settle within 4.22 ms, and the lowest image rejection at any
freeze is 44.58 dB against 48.78 dB for the first percentile. The same
bench on commit c628081, before this section's changes, printed the same
figures to five digits (``signoff sim`` at ss_85C_1v62), so the miss is
not the solver's or the CI changes'. The logic froze its codes short of
the null, which is what the finer null search and the half-grid delay of
the next work address. The row was on ``signoff/pending`` until run L,
where the OTA of section 9.9 changed the TIA pair that the model is built
from: settle read 2.91 to 3.12 ms at the four corners, and the lowest
image rejection at any freeze was 45.57 dB at ss_85C_1v62 and 45.54 dB at
ff_n40C_1v98. The logic
still freezes its codes wherever a window reads its null, so that margin
is the model's spread and not a property of the search.

9.9 Noise figure against a 290 K source
---------------------------------------

The noise factor is defined against a source at the standard noise
temperature of 290 K. The noise bench took the source resistors' noise at
the circuit temperature, which at 85 C is that of a 358 K source, 1.235
times too large, so nf read 0.8 dB low at every hot corner. With the four
source resistors held at 290 K by dtemp, the circuit as it stood read
10.35 dB at ss_85C_1v62, and 10.43 and 10.76 dB at tt and ff at 85 C and
1.62 V with the resistors and capacitors low, against at most 10. The post
script now refuses a record whose source resistors are at any other
temperature, and those two crossings are rows of their own in
signoff/gopiq_hot.toml.

At ff, 85 C and 1.62 V the OTA made 72% of the output noise power: the
input pair 35%, the NMOS cascodes 28%, the fold resistors 7% and the top
resistors 4%. The source gave 10%, the T feedback network 9% and the
switches 6%. The attempts are listed below, each with the noise bench at
the locked corners and the two crossings and the stability bench at the
locked corners, by ``signoff sim`` or the same decks with the OTA edited.

1. Fold resistors 1.3 and 1.47 times longer: nf 0.41 and 0.56 dB lower at
   ff, 85 C, but the NMOS cascodes kept only 0.22 and 0.15 V at
   ff_n40C_1v98 and pm_dm fell by 2 degrees. Not taken.
2. Input pair of twice the fingers, or NMOS cascodes twice as wide: 0.38 dB
   lower each. pm_dm fell by 2.7 and 5 degrees, and the wider cascodes cut
   pm_cm by 16 degrees. Not taken.
3. Input pair at L = 0.2 um instead of 0.15 um: nf 9.66 dB at ss_85C_1v62
   and 9.38 dB at ff, 85 C. At the same gm the 0.15 um pair made 21% more
   noise power, and its 2.2 kOhm drain resistance (6.8 kOhm at 0.2 um)
   stood in parallel with the 0.84 kOhm fold resistor and took 28% of the
   cascodes' degeneration. The higher drain resistance also raised the loop
   crossover by 7%, and pm_dm fell to 43.1 degrees at ff_n40C_1v98.
4. Attempt 3 with 10 Miller units instead of 7: pm_dm 47.4 degrees, but
   IIP3 fell to -5.26 dBm at ss_n40C_1v62 with an IM3 slope of 4.3. The
   tones' Miller current flows through the PMOS cascode branch, which
   carried 100 uA (68 uA at ss_n40C_1v62). This is the failure of the third
   attempt in section 9.4. Not taken.
5. Attempt 3 with a tail of 740 or 700 uA to lower the crossover: nf 9.92
   and 10.12 dB at ss_85C_1v62. Not taken.
6. Attempt 3 with the top branch at 150 uA (2.8 kOhm top resistors) and 9
   Miller units: taken. The higher branch current carries the larger
   Miller current and raises the fold-node pole. The fold resistors keep
   their length, so the fold voltage rises by about 40 mV and the cascodes'
   degeneration with it. The first-stage supply current rises by about
   95 uA an OTA at tt, and the supply power from 9.14 to 9.41 mW.

The figures of attempt 6 at its worst corners are given in the following
table, against run J. They are those of run L, the whole run of the
landing commit (README), which equal the ``signoff sim`` runs of this work
at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Row, corner
     - Before (run J, source at the corner temperature)
     - Attempt 6
     - Limit
   * - nf, ss_85C_1v62 (source at 290 K)
     - 9.55 dB (10.35 dB)
     - 9.59 dB
     - 10 dB max
   * - nf, ff, 85 C, 1.62 V (source at 290 K)
     - (10.76 dB)
     - 9.32 dB
     - 10 dB max
   * - pm_dm, ss_n40C_1v62, schematic and OTA extracted
     - 47.36 and 47.1 deg
     - 50.0 and 49.7 deg
     - 45 deg min
   * - iip3, ss_n40C_1v62
     - -3.22 dBm
     - +0.16 dBm
     - -5 dBm min
   * - gain, ss_85C_1v62
     - 26.59 dB
     - 26.60 dB
     - 26 dB min
   * - settle, ss_85C_1v62 (model)
     - 6 ms, one run frozen at 44.58 dB
     - 3.02 ms, lowest freeze 45.57 dB
     - 5 ms max

The OTA was redrawn: the input pair rows take 0.2 um gates, the
compensation array grows from 4 by 9 to 4 by 11 units and the top
resistors are shorter. It passes DRC and LVS in gopiq_ota.toml, and its
bounding box grows from 137 by 640.1 um to 137 by 685.9 um (93,970 um2).

Section 3.7 said that a res_high_po body gives about four times the 4kT/R
noise power in .noise. A lone res_high_po of 5.73 by 15.6 um and one of
0.35 by 24.16 um read 4kTR within 1% here at 85 C, so that clause is
struck from section 3.7.

trim_rotation, on ``signoff/pending`` since its three attempts, moved with
the OTA: 0.0015 to 0.033 %/code over the locked corners in run L against
0.0004 to 0.028 in run J, 0.0227 against 0.0247 at ss_85C_1v62 and 0.0331
against 0.0284 at ff_n40C_1v98. The trims bench at ff_n40C_1v98 with run
L's netlist reads 0.0284 with the old 4.2 kOhm top resistors, 0.0245 with
the old 0.15 um pair and 0.0424 with 7 Miller units, so the 150 uA top
branch is what raised it there. It was found after run L and not worked
on.

The first-stage common-mode loop (g1cm sensed, integrated at vbn) has no
row. It was checked outside CI by a 2 uA, 2 ns current pulse into vbn of
the I OTA in the stability bench's circuit, with the LO inputs held at
four states, and the damping ratio read from the first extrema of the
ringing of g1cm at 78 to 88 MHz. The damping ratios before and after
attempt 6 are given in the following table (schematics with estimated
wire loads, before and after).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - All LO low
     - lo0 high
     - lo0 and lo90 high
     - All LO high
   * - tt_27C_1v80
     - 0.184, 0.193
     - 0.151, 0.199
     - 0.130, 0.192
     - 0.059, 0.111
   * - ss_n40C_1v62
     - 0.071, 0.114
     - 0.051, 0.094
     - 0.037, 0.078
     - grows, grows
   * - ss_85C_1v62
     - 0.165, 0.267
     - 0.188, 0.208
     - 0.170, 0.195
     - 0.104, 0.151
   * - ff_n40C_1v98
     - 0.188, 0.209
     - 0.153, 0.214
     - 0.124, 0.198
     - 0.041, 0.100

The loop decays faster after the change in every state, and in every
state that the 25% LO phases reach (two adjacent phases high at an edge
among them) it decays at every corner. With all four LO inputs held high
at ss_n40C_1v62, a state that 25% phases never make, it grows in both: to
a limit cycle of 300 mV within 200 ns before, and from 5.7 to 17.6 mV
over 600 ns after. The stability bench uses that state only to bound the
differential loop's feedback factor. The finding is open and has no row.

9.10 CI over the landing's 120 minutes
--------------------------------------

The landing run of b5975ca, run L's circuit with its documents, did not
end within the landing's 120 minutes: its spec checks of ``gopiq.toml``
alone took 6485 s there, and its faults and the drawn blocks'
configurations came after. Run L had taken 116.8 minutes here, with this
work's own runs beside it for its first 35 minutes.

The run is bound by CPU. One deck (0.3 us of the conversion circuit
without the sign detector) took 23.8 s of analysis alone and 38 to 45 s
with seven other runs beside it, so eight runs side by side give about
4.5 times the work of one. The extracted sign detector makes about 60% of
a whole-circuit run's time (0.3 us of the conversion deck: 91 s with it,
35 s with four 100 fF loads in its place, 86 s with its clock stopped).
The function bench, the longest single run, starts once the calibration,
conversion, linearity, noise and offset rows have their runs, in the order
of the locked rows, and the faults run after every spec run.

Two changes were taken:

- The model and agreement benches ran again, at the same corner, the TIA,
  preamp and late-skew mixer runs that the calibration bench had made
  with the same decks: 5 mixer and 5 TIA runs of each CI run. Their mixer
  waveforms were byte for byte equal (run L, tt_27C_1v80). ``gopiq/blocks.py`` now
  keeps each run that ended well under a hash of its inputs and copies it
  into a later run's folder with the same hash; the netlists that signoff
  writes for two benches differ only in their first comment line, which
  the hash leaves out. The spec tables (values.csv) of every
  configuration in run N equal run L's.
- The drawn blocks' five configurations run one after another on four
  cores, from the whole circuit's agreement bench on, instead of all at
  once, which had put about 24 runs on the eight cores for 15 minutes.

Run N, ``.ci/run`` of 3deeac6 with nothing else on the machine, took 93
minutes: the function bench started 35 minutes in (44 in run L) and
ended at 81, the model bench took 5.7 to 8.1 minutes against 11.9 to 17.9
and the agreement bench 21.8 against 29.1, and the faults took 11.4.
That is still over the 90 minutes that CI aims at.

Tried and not taken:

- A step limit of 40 ps in the mixer run, or steps of 1/64 and 1/96 of the
  LO period, moved Q/I at ff_n40C_1v98 by 1.3%, 1.3% and 0.55% and its
  phase by 0.76, 0.43 and 0.20 degree from a 10 ps run (tt_27C_1v80: 0.26%,
  0.15% and 0.11%). The 20 ps limit stays.
- An earlier start of the measurement window: the conversion gain moved
  by up to 0.07 dB between windows that start 0.35 and 0.40 us in, and the
  mixer run's Q/I by 5e-4 to 13e-4 between 0.45 and 0.50 us, so the
  windows stay as they are.
- The counters' 28 observation bridges in the function deck: without them
  the first 4.2 us took 1066 s against 1088 s.
- The logic's flow at 25% utilization and a placement density of 0.40
  instead of 35% and 0.55: detailed routing took 1288 CPU seconds against
  2194, with 0 violations and slacks of 57.4 and 0.137 ns, but the block
  grows by 40% in area, so the design stays as it is.
- Huge pages through glibc's malloc tunable gave no change (47.2 against
  47.4 s).

Found on the way and not worked on: at ff_n40C_1v98 the mixer run's Q/I
moved by 0.29% and 0.17 degree between the 20 ps and a 10 ps step limit
(0.044% and 0.04 degree at tt_27C_1v80), more than section 9.7 recorded
at tt. The model's mixer factor and the transistor image rejection at
that corner carry an error of about that size from the time grid; no row
misses by it.

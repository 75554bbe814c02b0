==============================================================================
gopiq datasheet
==============================================================================

1. Description
==============

gopiq is a self-calibrating quadrature receive front end for a 433.92 MHz
radio in SKY130. A single-ended 4-path passive mixer, driven by four 25%
LO phases, feeds two fully differential transimpedance amplifiers (TIAs)
and converts the channel to a 1 MHz low IF. At start-up a series-shunt
T-switch isolates the antenna and connects a 50 ohm calibration port that
carries a tone at LO + 1.01 MHz. Four comparators with output offset
storage sample sign(I), sign(Q), sign(I+Q) and sign(I-Q) at 8 MHz, the
sums formed by charge sharing. The logic gopiq_cal counts sign(I) XOR
sign(Q) as the phase error and sign(I+Q) XOR sign(I-Q) as the gain error,
and steps a 6-bit gain trim in the Q feedback network and a 6-bit R-2R
ladder that adds a signed fraction of I into the Q summing nodes until both
counts null. This is sign-sign LMS correction from sign detection alone,
after S. Lerstaveesin, "An Image Rejection Circuit with Sign Detection
Only" (PhD dissertation, UC San Diego, 2006, sections 3.3 and 4.1).

The block diagram is shown below.

::

   ant --[T-switch]--+                 +--[TIA I]--+----------------------- ip, in
                     +--C_ac--[4-path--+   Rf,Cf   |       [sampler + 4 comparators]
   cal --[T-switch]--+       mixer]    +--[TIA Q]--+----------------------- qp, qn
                                ^         Rf trim <-- gcode[5:0] <-- gopiq_cal <-- si sq ssum sdiff
   lo0 lo90 lo180 lo270 --[LO buffers] R-2R I->Q <-- pcode[5:0] <--+

The analog top gopiq is hand-written SPICE on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. The sign detector is drawn and simulated
from its extracted netlist wherever it appears. gopiq_cal is synthesisable
SystemVerilog for sky130_fd_sc_hd at 8 MHz.

2. Pins
=======

The analog top gopiq has the pins in the following table.

=========================  =========  ==================================================
Pin                        Direction  Function
=========================  =========  ==================================================
vdd, vss                   supply     1.62 to 1.98 V analog supply and ground
vddlo                      supply     LO buffer supply, reported apart as LO drive
ant                        input      Antenna, 50 ohm, DC at 0 V
cal                        input      Calibration port, 50 ohm, DC at 0 V
lo0, lo90, lo180, lo270    input      25% LO phases at CMOS levels
clk                        input      8 MHz comparator clock
iref                       input      10 uA bias reference, sunk from vdd
calmode                    input      High: calibration port on, antenna isolated
hold                       input      High: TIA inputs held at the common mode
gcode[5:0], pcode[5:0]     input      Gain and phase trim codes, 100000 is mid scale
ip, in, qp, qn             output     Differential TIA outputs, common mode 0.278 vdd
si, sq, ssum, sdiff        output     Comparator decisions, held for a full clock
=========================  =========  ==================================================

The logic gopiq_cal has the pins in the following table.

=========================  =========  ==================================================
Pin                        Direction  Function
=========================  =========  ==================================================
clk                        input      8 MHz clock, the comparator clock
rst_n                      input      Active-low reset, asserted asynchronously; its
                                      release must be synchronous to clk
start                      input      Starts calibration, read while the logic is idle
period[1:0]                input      Unit window: 0 test (32 samples), 1 800, 2 1600,
                                      3 2400 samples
si, sq, ssum, sdiff        input      Comparator decisions
gcode[5:0], pcode[5:0]     output     Trim codes
calmode                    output     High from start until done
hold                       output     High in reset and for 16 clocks after
done                       output     Both codes frozen
fail                       output     With done: a time-out, no tone, or a code frozen
                                      against an end
phase_count, gain_count    output     14-bit signed counts of the last window
=========================  =========  ==================================================

3. Operating conditions
=======================

The IP is specified over the conditions in the following table.

==========================================  ===========================================
Condition                                   Value
==========================================  ===========================================
Supply vdd and vddlo                        1.62 to 1.98 V
Junction temperature                        -40 to 85 C
Process corners                             tt, ss and ff, resistors and capacitors
                                            high or low with them
LO                                          432.92 MHz, four 25% phases, 40 ps edges,
                                            50 ohm drive
Calibration tone                            LO + 1.01 MHz, -35 dBm available at cal
Comparator and logic clock                  8 MHz
Bench errors of the calibration figures     Q feedback resistance 5% low (19 Rt across
                                            each Q path), lo90 and lo270 late by
                                            3 degrees (19.25 ps)
==========================================  ===========================================

4. Results
==========

The noise figure is taken against a source at 290 K.

.. include:: datasheet_results.rst

The image rejection of the calibration model against time from start, for
the bench errors at period setting 1 and each corner, is shown below. The
whole circuit on transistors at the final codes of these runs gave 58.6,
54.1, 55.6 and 68.6 dB at tt_27C_1v80, ss_n40C_1v62, ss_85C_1v62 and
ff_n40C_1v98 in run N.

.. image:: calibration_irr.png
   :width: 80%

The codes of the same runs are shown below.

.. image:: calibration_codes.png
   :width: 80%

The residual offsets of the four comparators of the extracted sign
detector, 30 fixed-seed mismatch samples at tt_27C_1v80, are shown below.

.. image:: offset_distribution.png
   :width: 80%

5. Calibration sequence
=======================

gopiq_cal holds both codes at mid scale and asserts hold during reset and
for 16 clocks after it. When start is high and hold has fallen, calmode
rises, which switches the T-switches to the calibration port, and the
logic runs windows of settling and counting. Each window waits 8 clocks
for the TIAs to settle after a code change, counts the decisions of its
samples, and moves both codes on the next clock. A window is 800 samples
while either code takes coarse steps, and the unit window that the period
pin selects once both take single steps.

Each code moves by 4 codes a window in the direction that its count gives,
until the count reverses or reads zero. It then moves one code a window to
find both ends of its null, stepping over codes already read as zero, and
settles on the centre of the null. Where the count changes sign between
adjacent codes without a zero (a comparator offset can make every count
odd), it settles on the code with the smaller count, if the two counts
are small and no stretch of zeros has been seen. A count within
samples/400 of zero reads as zero, because decision noise flips a sample
or two near each crossing. A settled code
holds while its count stays within twice that band. A count beyond four
bands sends the code back to coarse steps, because each gain code also
turns Q by about 0.1 degree and moves the phase null with it.

Both codes freeze after one more window read at the settled pair. done is
asserted, calmode falls and the antenna is connected again. A code pushed
against 0 or 63 holds there until its count turns back. A time-out 40000
clocks (5 ms) after start, or a full-scale count in 4 windows running (no
tone), freezes both codes where they are. fail is asserted with done after
a time-out, with no tone, or when a frozen code sits against an end.

The comparator clock keeps running after done. Stopping it changes Q/I by
less than 0.05% and 0.01 degree at tt.

The window lengths and their timing are given in the following table. The
settle figures are the worst of the model's sweep at the four corners.

======  ==================  ====================  ===============================
period  Coarse window       Unit window           Window time, coarse and unit
======  ==================  ====================  ===============================
0       32, counted once    codes never move      test setting of the whole circuit
1       800 samples         800 samples           0.101 and 0.101 ms
2       800 samples         1600 samples          0.101 and 0.201 ms
3       800 samples         2400 samples          0.101 and 0.301 ms
======  ==================  ====================  ===============================

6. Sign table
=============

The signs below are fixed by the polarity of the trims. The trims bench
shows them at every corner, the function bench checks the gain count
against \|Q\| - \|I\| on the whole circuit, and the model and the logic
bench use the same table.

======================================  ==========================================
Condition                               Action
======================================  ==========================================
Gain count positive (\|Q\| > \|I\|)     gcode falls (a higher gcode raises \|Q\|)
Gain count negative                     gcode rises
Phase count positive (Q leads by more   pcode rises (a higher pcode lowers the
than 90 degrees)                        phase of Q/I)
Phase count negative                    pcode falls
======================================  ==========================================

7. Layout
=========

The sign detector and the TIA pair's three leaves are drawn by Magic
scripts under ``layout/``. The whole-circuit results of section 4 simulate
the extracted sign detector and the schematics of everything else with
estimated wire loads; each TIA leaf's own pm_dm row simulates that leaf
extracted. The mixer, T-switches, bias, the TIA parent (Cf and hold clamps)
and the top level are not drawn yet.
The drawn blocks are given in the following table. The areas are those
that the configurations of run N printed (each ending SIGNOFF PASS). The
wiring capacitance is the sum of the extracted wiring capacitors, for the
OTA from its merged netlist of this work and for the others from the
extractions of the earlier work.

================  ===========  ==============  ====================================
Block             Area (um2)   Wiring (fF)     Arrangement
================  ===========  ==============  ====================================
gopiq_signdet     96,027       3,407           four mirrored slices, common-centroid
                                               input quads, MIM arrays in dummy rings
gopiq_ota         93,970       4,699           mirrored about its centre line,
                                               common-centroid input pair, MIM arrays
gopiq_gaintrim    5,909        204             mirrored halves, unit arm segments,
                                               bank on the centre line
gopiq_phasetrim   128,593      5,199           mirrored ladders, 12.265 um units,
                                               two MIM arrays in dummy rings
================  ===========  ==============  ====================================

The sign detector's four slices are mirror images about the centre line of
each sampler array, and the clock phases run in an H-tree. The OTA's input
pairs are 8 rows of 160 fingers in a common-centroid pattern with dummy
rows. The trim resistors are unit segments with dummies at both ends of
every row.

.. image:: layout_signdet.png
   :width: 100%

The TIA pair's leaves are shown below as the pair places them, the I TIA
left of the ladder and the Q TIA mirrored right of it. The TIA parent is
not drawn yet, so the picture holds no wiring between the leaves.

.. image:: layout_tiapair.png
   :width: 100%

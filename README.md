# gopiq

gopiq is a self-calibrating quadrature receive front end for a 433.92 MHz
radio in SKY130. A single-ended 4-path passive mixer drives two fully
differential transimpedance amplifiers (TIAs) and converts the channel to a
1 MHz low IF. At start-up a T-switch isolates the antenna and connects a
50 ohm calibration port that carries a tone at LO + 1.01 MHz. Four
comparators read sign(I), sign(Q), sign(I+Q) and sign(I-Q). Two XORs give
the phase error sign, sign(I) XOR sign(Q), and the gain error sign,
sign(I+Q) XOR sign(I-Q). Up/down counters accumulate them, and the logic
trims a 6-bit gain trim in the Q feedback network and a 6-bit R-2R network
that adds a signed fraction of I into the Q summing nodes. This is the
sign-sign LMS correction of S. Lerstaveesin, "An Image Rejection Circuit with
Sign Detection Only" (PhD dissertation, UC San Diego, 2006, sections 3.3 and
4.1), moved to a mixer-first receiver with continuous-time correction.

```
 ant --[T-switch]--+                 +--[TIA I]--+------------------------- ip, in
                   +--C_ac--[4-path--+   Rf,Cf   |         [sampler + 4 comparators] -- si sq ssum sdiff --> gopiq_cal
 cal --[T-switch]--+       mixer]    +--[TIA Q]--+------------------------- qp, qn       |
                              ^         Rf trim <-- gcode[5:0] <------------------------+
 lo0 lo90 lo180 lo270 --[LO buffers] R-2R I->Q <-- pcode[5:0] <------------------------+
```

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1, one block a file under `spice/`. The logic is SystemVerilog
under `rtl/`. The benches are plain ngspice decks under `benches/`, and the
measurement code that reads their waveforms is the Python package `gopiq/`.

## 1. Results

All figures below come from one run, run D: `.ci/run` on a clean clone of
commit c34a846 with an empty HOME, on 8 cores. The sign detector is
simulated from its extracted layout in every bench that contains it
(function, calibration, conversion and offset), and the other blocks from
their schematics with estimated wire loads. None comes from the model,
which is not built yet. Run D ended with `signoff run
signoff/gopiq_signdet.toml` at SIGNOFF PASS and `signoff run
signoff/gopiq.toml` at SIGNOFF FAIL, because the patch of the planted
`miller_cap` fault no longer applied to the OTA file; every spec item that
failed was on `signoff/pending`. The patch was repaired (it still drops
pm_dm to 18 to 23 degrees), and nothing that a bench simulates changed
after c34a846. Run E, `.ci/run` on a clean clone of 9dd475c, passed in
49 minutes with both faults caught, `signoff/gopiq.toml` at SIGNOFF OPEN
and `signoff/gopiq_signdet.toml` at SIGNOFF PASS, and printed the same
figures as run D. The commit that lands differs from 9dd475c in this
paragraph only. The rows are summarised in the following table, with tt,
ss_n40, ss_85 and ff_n40 standing for the four locked corners.

| Row | Limit | tt | ss_n40 | ss_85 | ff_n40 | Status |
|---|---|---|---|---|---|---|
| Image rejection at mid-scale codes (dB) | 45 min | 30.2 | 29.9 | 30.4 | 30.2 | open, the model and stepper are not built |
| Conversion gain (dB) | 26 min | 29.1 | 28.8 | 26.5 | 31.1 | met |
| Out-of-band IIP3 (dBm) | -5 min | -1.1 | -3.1 | -1.2 | -0.9 | met |
| DSB noise figure, .noise estimate (dB) | 10 max | 8.2 | 7.5 | 9.5 | 7.2 | met |
| Offset sigma I, Q, I+Q, I-Q (mV, 30 samples at tt, extracted) | 1.5 max | 0.28, 0.32, 0.32, 0.31 | | | | met |
| Decision errors (count, extracted sign detector) | 0 max | 0 | 0 | 0 | 0 | met |
| Tally errors (count) | 0 max | 0 | 0 | 0 | 0 | met |
| Decisions checked above 2 mV (count) | 100 min | 125 | 125 | 121 | 128 | met |
| Supply power, LO drive excluded (mW) | 10 max | 9.14 | | | | met |
| LO drive power (mW) | reported | 1.14 | 0.87 | 0.90 | 1.43 | reported |
| DM loop phase margin, worst case (deg) | 45 min | 55.3 | 47.5 | 61.9 | 50.7 | met |
| CM loop phase margin, worst case (deg) | 45 min | 87.6 | 74.8 | 87.2 | 88.4 | met |
| Start-up settling, worst case (us) | 20 max | 2.14 | 2.23 | 2.16 | 1.03 | met |
| Gain trim step at mid scale (%/code) | 0.1 to 0.4 | +0.224 | +0.167 | +0.196 | +0.243 | met |
| Phase trim step (deg/code) | -0.3 to -0.05 | -0.159 | -0.167 | -0.150 | -0.166 | met |
| Gain change per phase code (%/code) | 0.01 max | 0.001 | 0.001 | 0.021 | 0.019 | open after three attempts |
| Gain trim left, mean less 3 sigma of TIA mismatch (%) | 1 min | 1.13 | | | | met |
| Phase trim left, mean less 3 sigma of TIA mismatch (%) | 1 min | -1.08 | | | | open after three attempts |
| Settling of calibration, model agreement, logic bench, reset, flow | | | | | | not built |

The drawn sign detector's own configuration gives the figures in the
following table, all from its extracted layout in run D.

| Item | Limit | Figure | Status |
|---|---|---|---|
| DRC, KLayout deck and Magic | 0 errors | 0 | pass |
| LVS, netgen | match | 297 devices and 12 ports match | pass |
| Decision errors, 3 mV after 100 mV of the other sign (count) | 0 max | 0 at every corner, 96 of 96 checked | met |
| Area (um^2) | | 96,027 | |
| Wiring capacitance (fF) | | 3,407 | |
| Planted fault, a dropped via1 on the evalb trunk | caught | caught by LVS | pass |

The trim rows from the gain step on are the project's own. The first two
show the polarity of the sign table: a higher gcode raises |Q|, and a
higher pcode lowers the phase of Q/I for the calibration tone. The last
two judge 30 mismatch samples of the TIA pair at tt with the bench errors
in the deck; the phase row takes the whole 3 degrees of LO skew as error
(design notes, section 3.15). The same run prints TIA output offsets of
11.0 and 9.3 mV sigma (I and Q), which the model's sweep will use. The
power row is judged at tt alone.

The function bench's log checks the sign of the 32-sample gain count
against |Q| - |I| (review item R2). In run D the counts are -2, -2 and -4
at tt, ss_n40 and ss_85 with |Q| below |I|, the right sign. At ff_n40 the
count reads zero, so the log reports the sign as unresolved there. The
trims bench shows the same polarity at every corner.

## 2. Blocks

Each analog block is one subcircuit under `spice/`, listed in the following table.

| Block | Contents |
|---|---|
| gopiq_tswitch | Series-shunt-series NMOS T-switch, one for the antenna and one for the calibration port |
| gopiq_mixer | C_ac of 47 pF, four NMOS switches with CMOS LO buffers on vddlo, 11 pF to ground at each output |
| gopiq_ota | Folded-cascode two-stage Miller OTA: 640-finger PMOS input pair, 1 kOhm poly fold sinks, common mode on the cascode gates, CMFB on the output stage |
| gopiq_gaintrim | T feedback network of 5.73 um poly pairs with a 6-bit binary conductance bank in its shunt leg, Rt 2600 to 3400 Ohm |
| gopiq_tia | OTA, trimmed T network, Cf of 21.2 pF and input hold clamps |
| gopiq_phasetrim | Two 6-bit R-2R ladders from the I outputs into the Q summing nodes, 6.5 degrees each way, a MIM capacitor across every element with R C = 1.6 Rt Cf |
| gopiq_bias | Mirrors from the 10 uA reference (40 uA to each TIA) and the ratiometric common-mode reference vcm |
| gopiq_sampler | 14 kOhm anti-alias resistors, bottom-plate sampling capacitors with charge sharing, PMOS bottom-plate reset to about 0.2 V under vdd |
| gopiq_comparator | Output-offset-storage preamp, StrongARM latch and SR latch |
| gopiq_clockgen | Non-overlapping store, track, share and latch phases from the 8 MHz clock |
| gopiq_signdet | Four samplers, four comparators and the clock generator; drawn in `layout/gopiq_signdet.tcl` and simulated from its extracted netlist |
| gopiq_rx, gopiq | Receive path, and the top that joins it with the sign detector and bias |

The drawn sign detector is shown in `doc/layout_signdet.png`, rendered by
`layout/render.py`. Its four slices are mirror images about the centre line
of each sampler array, with common-centroid input quads and dummy rings
around the capacitor arrays.

The logic `rtl/gopiq_cal.sv` holds the detection XORs, the two 14-bit signed
accumulators, the hold timer, the sequencer and the code stepper. The same
stepper is written in Python in `gopiq/stepper.py` for the calibration
model, and the logic bench holds the two equal on every clock. Each window
settles for 8 clocks after a code change, counts its samples, and moves both
codes on the next clock. The window length is set by the period pin, as
given in the following table.

| period | Samples while either code is coarse | Samples once both are not |
|---|---|---|
| 0 | 32, counted once, codes never move | 32 |
| 1 | 800 | 800 |
| 2 | 800 | 1600 |
| 3 | 800 | 2400 |

Each code moves by 4 a window until its count reverses or reads zero, and
then by single codes until both ends of its null are known, stepping over
codes already read as zero. A count within samples/400 of zero reads as
zero, because decision noise flips a sample or two near each crossing, and
a count from a window shorter than the unit window is doubled before it is
compared. The code settles on the centre of the codes that read zero, or,
where the count changes sign between adjacent codes without a zero, on the
one with the smaller count, if the two counts are small and no stretch of
zeros has been seen. A settled code holds while its count stays
within twice that band. Both codes freeze together after one more window
read at the settled pair, done is asserted and calmode falls. A settled or
searching code whose count exceeds four bands takes coarse steps again,
because its null moves with the other code. A code pushed
against 0 or 63 holds there until its count turns back, and fail is
asserted with done if a frozen code sits against an end. A time-out 40000
clocks (5 ms) after start, or a full-scale count in 4 windows running (no
tone), freezes both codes where they are and asserts done and fail.

## 3. Ports

The analog top `gopiq` has the ports in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V analog supply and ground |
| vddlo | supply | LO buffer supply, measured apart as LO drive |
| ant, cal | input | Antenna and calibration port, 50 ohm, 0 V DC |
| lo0, lo90, lo180, lo270 | input | 25% LO phases at CMOS levels |
| clk | input | 8 MHz comparator clock, sampled at its falling edge |
| iref | input | 10 uA bias reference, flowing into the pin |
| calmode | input | High: calibration port on, antenna isolated |
| hold | input | High: TIA inputs held at the common-mode reference |
| gcode5..0, pcode5..0 | input | Gain and phase trim codes, 100000 is mid scale |
| ip, in, qp, qn | output | Differential TIA outputs |
| si, sq, ssum, sdiff | output | Decisions, valid 10 ns after the rising clock edge and held for a period |

The logic `gopiq_cal` has the ports in the following table.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | 8 MHz clock; active-low reset, asserted asynchronously and released synchronously to clk by the SoC |
| start | input | Starts calibration: calmode is asserted |
| period[1:0] | input | Unit window of 32 (test setting), 800, 1600 or 2400 samples |
| si, sq, ssum, sdiff | input | Comparator decisions |
| gcode[5:0], pcode[5:0] | output | Trim codes |
| calmode, hold | output | Port select, and TIA hold during reset and 16 clocks after |
| done, fail | output | Both codes frozen, and with done its failure (a time-out, no tone, or a code frozen against an end) |
| phase_count, gain_count | output | 14-bit signed accumulators of the current window, cleared while it settles |

A set phase XOR (sign(I) XOR sign(Q)) counts up, and so does a set gain XOR
(sign(I+Q) XOR sign(I-Q)), which means |Q| > |I|.

## 4. Use

The project needs the sign-off command `signoff`, which is installed on this
machine. Only SIGNOFF PASS, the last line of `signoff run`, is signed off;
SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make layout` | Draws the sign detector with Magic into `build/layout/gopiq_signdet.gds` |
| `make function` | Installs the Python packages, builds the logic for d_cosim and runs the whole circuit at tt_27C_1v80 |
| `make test` | Installs the Python packages, builds the logic and passes the tests of the measurement code |
| `make logic` | Runs the logic bench and the reset test in Icarus |
| `make flow` | Takes gopiq_cal through the stock sky130hd OpenROAD flow and times it at the slow and fast corners |

`make layout` must run before any bench that contains the sign detector,
because the benches simulate its extracted netlist. `.ci/run` installs make,
Python, ngspice, Icarus Verilog and Magic from Debian's packages where the
machine lacks them, checks that `PDK_ROOT` holds sky130A, that `FLOW_HOME`
holds OpenROAD-flow-scripts and that openroad and yosys are on the path,
runs `make cosim`,
`make layout` and `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`. The crossed
corners of `signoff/crossed/gopiq_crossed.toml` are run by hand with
`signoff sim`, outside CI (design notes, section 5).

## 5. Run notes

The time of each bench at one corner is given in the following table, from
run D on 8 cores with the other benches beside it. Each ngspice run is
single-threaded, so its wall time, taken from its files, stands for its CPU
time. The budget is the plan's for each run.

| Bench | Runs in CI | CPU minutes each | Budget | Note |
|---|---|---|---|---|
| function | 4 | 25.4 to 29.6 | 25 | 7.27 us of the whole circuit with the logic under d_cosim and the extracted sign detector; 22.9 at tt with fewer runs beside it |
| conversion | 4 | 11.9 to 15.4 | 6 | 2.8 us, both ports in one run, extracted sign detector |
| calibration | 4 | 8.3 to 12.2 | 12 | 2.0 us of the whole circuit at mid-scale codes |
| linearity | 4 | 7.9 to 8.6 | 8 | four 1.5 us records of one receiver on a fixed grid |
| powerup | 4 | 2.7 to 3.6 | 2 | four cases, one with the LO running |
| offset | 30 | 0.5 to 0.8 | 1.2 | mismatch samples at tt, extracted sign detector |
| tia_mismatch | 30 | under 0.1 | 0.3 | AC runs of the TIA pair at tt |
| signdet | 4 | 1.7 to 1.9 | 2 | in `gopiq_signdet.toml`, extracted |
| stability, trims, noise | 12 | under 0.6 | 2 | |
| faults | 3 | under 2 in all | | Icarus count check, stability at 4 corners, LVS |

The whole `.ci/run` took 50 minutes (272 CPU minutes), against 75. Four
benches run over their budgets: function by up to 4.6 minutes, conversion
by up to 9.4, linearity by up to 0.6 and powerup by up to 1.6. The function
and conversion benches grew when the extracted sign detector replaced the
schematic; neither was shortened in this change.

The logic fault (gain XOR written as XNOR) is caught by the Icarus count
check rather than by tally_tt, because a rerun of the whole circuit would
add 25 to 30 minutes to CI. The unit test of the tally check shows that the
same slip gives 32 tally errors in 32 samples.

Every item still open, with its figure or reason, is listed in
`signoff/pending`. The design review is kept in `doc/design_review.rst` and
the design failures met so far in `doc/design_notes.rst`.

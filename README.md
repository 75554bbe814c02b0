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

The table below comes from run N: `.ci/run` on a clean clone of commit
3deeac6 with an empty HOME, beside a copy of the shared folder, on this
machine's eight logical cores. It took 93 minutes and ended with exit 0.
The five other configurations ended SIGNOFF PASS. `gopiq.toml` ended
SIGNOFF OPEN, with 29 of its 30 spec items met, trim_rotation open on
`signoff/pending`, and all three of its planted faults caught. The
figures of every configuration's table (its spec/values.csv) equal those
of run L, of the same circuit before the block runs were reused (section
5). Later commits differ from
3deeac6 only in documents.

The noise figure is taken against a source at 290 K. The view column says
what each figure comes from. The sign detector is simulated from its
extracted layout in every bench that contains it. The
OTA, gain trim and phase trim are drawn and are simulated extracted in
their own configurations (the last three rows), but in `gopiq.toml` they
are their schematics with estimated wire loads (`signoff/pending`,
whole_circuit_extracted_tia). The other blocks are schematics with
estimated wire loads. The settle row comes from the calibration model,
the image rejection row from the whole circuit on transistors at the codes
that the model reaches at that corner, and the agreement row compares the
two at mid-scale codes. The conversion gain row is the antenna port in
receive mode (conversion bench); the calibration port in calibration mode
is held to the same limit by the gain_cal row, from the calibration
bench's whole-circuit run. The table is printed by
`doc/make_datasheet.py --markdown` from run N; tt, ss_n40, ss_85 and
ff_n40 stand for the four locked corners, a row at tt alone shows --
elsewhere, and a mismatch row gives its statistic over 30 samples at tt
(both bounds for 3 sigma).

| Row | Limit | tt | ss_n40 | ss_85 | ff_n40 | View | Status |
|---|---|---|---|---|---|---|---|
| Image rejection at the model's converged codes, transistors (dB) | 45 min | 58.6 | 54.1 | 55.6 | 68.6 | transistors at the model's codes, extracted sign detector | met |
| Image rejection, stretch goal (dB) | 55 min (stretch) | 58.6 | 54.1 | 55.6 | 68.6 | transistors at the model's codes, extracted sign detector | printed |
| Conversion gain, 50 ohm port to differential TIA output (dB) | 26 min | 29.2 | 28.9 | 26.6 | 31.1 | schematic, extracted sign detector | met |
| Out-of-band IIP3, tones at +10 and +19 MHz (dBm) | -5 min | 1.3 | 0.159 | 0.806 | 1.98 | schematic | met |
| DSB noise figure, .noise estimate (dB) | 10 max | 7.36 | 6.14 | 9.59 | 5.29 | schematic, .noise estimate | met |
| Residual offset sigma, sign(I) comparator (mV) | 1.5 max | 0.283 |  |  |  | extracted sign detector, 30 samples | met |
| Residual offset sigma, sign(Q) comparator (mV) | 1.5 max | 0.354 |  |  |  | extracted sign detector, 30 samples | met |
| Residual offset sigma, sign(I+Q) comparator (mV) | 1.5 max | 0.288 |  |  |  | extracted sign detector, 30 samples | met |
| Residual offset sigma, sign(I-Q) comparator (mV) | 1.5 max | 0.303 |  |  |  | extracted sign detector, 30 samples | met |
| Comparator decisions against the sampled sign, typical (count) | 0 max | 0 | -- | -- | -- | transistors, extracted sign detector | met |
| Counter contents against the tallied decisions, typical (count) | 0 max | 0 | -- | -- | -- | transistors, extracted sign detector | met |
| Comparator decisions against the sampled sign (count) | 0 max | 0 | 0 | 0 | 0 | transistors, extracted sign detector | met |
| Counter contents against the tallied decisions (count) | 0 max | 0 | 0 | 0 | 0 | transistors, extracted sign detector | met |
| Decisions whose sampled input exceeds 2 mV (count) | 100 min | 124 | 124 | 123 | 128 | transistors, extracted sign detector | met |
| Supply power, LO drive excluded (mW) | 10 max | 9.41 | -- | -- | -- | transistors, extracted sign detector | met |
| LO drive power, reported separately (mW) | reported (stretch) | 1.15 | 0.871 | 0.899 | 1.43 | transistors, extracted sign detector | printed |
| TIA differential loop phase margin, worst path and code (deg) | 45 min | 56.5 | 50 | 62 | 50.4 | schematic | met |
| TIA common-mode loop phase margin, worst path and code (deg) | 45 min | 90.2 | 77.9 | 90.4 | 90.7 | schematic | met |
| Operating point reached after the supply ramp (us) | 20 max | 0.71 | 2.24 | 2.13 | 1.82 | schematic | met |
| Start-up calibration reaches and holds 45 dB, model (ms) | 5 max | 2.91 | 2.91 | 3.02 | 3.12 | model | met |
| Model against transistors, image rejection at mid-scale codes (dB) | 1 max | 0.414 | -- | -- | -- | model against transistors | met |
| Self-checking logic bench around the model (count) | 0 max | 0 | -- | -- | -- | RTL in Icarus | met |
| Unknown outputs after reset, Icarus (count) | 0 max | 0 | -- | -- | -- | RTL in Icarus | met |
| Routed logic, DRC and antenna violations (count) | 0 max | 0 | -- | -- | -- | routed logic | met |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 0 min | 56.4 | -- | -- | -- | routed logic | met |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0 min | 0.104 | -- | -- | -- | routed logic | met |
| Change of \|Q/I\| per gain code at mid scale, positive: a higher gcode raises Q (%) | 0.1 to 0.4 | 0.288 | 0.212 | 0.252 | 0.313 | schematic | met |
| Change of the phase of Q/I per phase code with the tone above the LO (deg) | -0.3 to -0.05 | -0.199 | -0.207 | -0.183 | -0.21 | schematic | met |
| Change of \|Q/I\| per phase code, the pure-rotation budget of the ladder (%) | 0.01 max | 0.00372 | 0.00152 | 0.0227 | 0.0331 | schematic | open |
| Gain trim left beyond the bench errors, mean less 3 sigma of TIA-pair mismatch (%) | 1 min | 3.24 to 5.4 |  |  |  | schematic, 30 samples | met |
| Phase trim left beyond the bench errors, in % of a radian, mean less 3 sigma of TIA-pair mismatch (%) | 1 min | 2.16 to 5.65 |  |  |  | schematic, 30 samples | met |
| Conversion gain, calibration port to differential TIA output, calibration mode, at the model's codes (dB) | 26 min | 29.1 | 28.8 | 26.6 | 31.1 | transistors at the model's codes, extracted sign detector | met |
| Decisions against the held sampled input, 2 mV after 100 mV of the other sign (count) | 0 max | 0 | 0 | 0 | 0 | extracted sign detector | met |
| TIA differential loop phase margin, worst path and code, OTA extracted (deg) | 45 min | 56.6 | 49.7 | 62.3 | 50.1 | transistors, extracted OTA | met |
| TIA differential loop phase margin, worst path and code, gain trim network extracted (deg) | 45 min | 56.6 | 50.2 | 62.1 | 50.5 | transistors, extracted gain trim | met |
| TIA differential loop phase margin, worst path and code, phase trim ladder extracted (deg) | 45 min | 56.3 | 50 | 62.1 | 50.3 | transistors, extracted phase trim | met |

The noise figure at the hot crossings with the low supply, tt and ff at
85 C and 1.62 V with the resistors and capacitors low, is given in the
following table, from `signoff/gopiq_hot.toml` in the same run.

| Row | Limit | tt_85 | ff_85 | View | Status |
|---|---|---|---|---|---|
| DSB noise figure, .noise estimate, source at 290 K, hot crossings at 1.62 V (dB) | 10 max | 9.38 | 9.32 | schematic, .noise estimate | met |

The margins at the worst corner in run N, against the design targets of
the drawn TIA pair (design notes, section 9.4), are given in the following
table.

| Row | Limit | Target | Worst corner | Figure | Margin to the limit |
|---|---|---|---|---|---|
| gain | 26 dB min | 27 dB | ss_85C_1v62 | 26.60 dB antenna port, 26.58 dB calibration port | 0.58 dB |
| nf | 10 dB max | 9.5 dB | ss_85C_1v62 | 9.59 dB (9.38 and 9.32 at tt and ff, 85 C, 1.62 V) | 0.41 dB |
| iip3 | -5 dBm min | -4 dBm | ss_n40C_1v62 | +0.16 dBm | 5.16 dB |
| pm_dm | 45 deg min | 50 deg | ss_n40C_1v62 | 49.98 deg (49.7 to 50.2 with one leaf extracted) | 4.98 deg (4.7 with the OTA extracted) |
| pm_cm | 45 deg min | 60 deg | ss_n40C_1v62 | 77.9 deg | 32.9 deg |
| power | 10 mW max | 9.5 mW | tt_27C_1v80 | 9.41 mW | 0.59 mW |
| irr | 45 dB min | | ss_n40C_1v62 | 54.1 dB at codes 42 and 43 | 9.1 dB |

In run N the calibration bench's model converged, from mid-scale codes
with the bench errors, to gcode 41 and pcode 42 at tt, 42 and 43 at
ss_n40, 45 and 42 at ss_85 and 36 and 45 at ff_n40, and rated those codes
at 60.3, 57.3, 55.1 and 62.6 dB against 58.6, 54.1, 55.6 and 68.6 dB on
transistors. The settle row, which missed at ss_85C_1v62 in run J, reads
3.02 ms there: the lowest image rejection at which any of the 1920 model
runs froze is 45.57 dB (design notes, section 9.8). The drawn sign
detector passed DRC (KLayout deck and Magic) and LVS in
`gopiq_signdet.toml`, with an area of 96,027 um^2.

trim_rotation, open since its three attempts, moved with the OTA of this
work: 0.0015 to 0.033 %/code over the locked corners in runs L and N against
0.0004 to 0.028 in run J, better at ss_85C_1v62 (0.0227 against 0.0247)
and worse at ff_n40C_1v98 (0.0331 against 0.0284). The OTA's 150 uA top
branch accounts for the change at ff_n40C_1v98: with the old 4.2 kOhm top
resistors the trims bench reads 0.0284 there (design notes, section 9.9).

The planted faults are these. In gopiq.toml the gain XOR written as XNOR
(the Icarus count check), the gain trim's bit 4 written with the resistors
of bit 3 (the settle row), and the T-switch's series devices without their
fingers (nf), each caught in run N. In gopiq_ota.toml the compensation
array wired for one row of nine, in gopiq_gaintrim.toml the via row at the
output arms' ends left out, and in gopiq_signdet.toml the dropped via1 on
the evalb trunk, each caught by LVS in run N. The Miller fault lives in the OTA's
own configuration because a layout fault makes the merged netlist fail
its match with the schematic, which is no catch in the whole circuit's.

## 2. Blocks

Each analog block is one subcircuit under `spice/`, listed in the following table.

| Block | Contents |
|---|---|
| gopiq_tswitch | Series-shunt-series NMOS T-switch, one for the antenna and one for the calibration port |
| gopiq_mixer | C_ac of 47 pF, four NMOS switches with CMOS LO buffers on vddlo, 11 pF to ground at each output |
| gopiq_ota | Folded-cascode two-stage Miller OTA: 640-finger PMOS input pair of 1/0.2 um, 1 kOhm poly fold sinks, 150 uA cascode branches, common mode on the cascode gates, CMFB on the output stage; drawn in `layout/gopiq_ota.tcl` |
| gopiq_gaintrim | T feedback network of 5.73 um poly pairs with a 6-bit binary conductance bank in its shunt leg, Rt 2600 to 3400 Ohm; drawn in `layout/gopiq_gaintrim.tcl` |
| gopiq_tia | Parent of the drawn OTA and gain trim, with Cf of 21.2 pF and the input hold clamps |
| gopiq_phasetrim | Two 6-bit R-2R ladders of 12.265 um poly units from the I outputs into the Q summing nodes, 6.5 degrees each way, a MIM capacitor across every element with R C = 1.6 Rt Cf; drawn in `layout/gopiq_phasetrim.tcl` |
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

The TIA pair's leaves are drawn as well, each a mirror image about its own
centre line. The OTA's input pairs are 8 rows of 160 fingers in a
common-centroid pattern with dummy rows, its mirror units and pairs are
arrays with dummies at both ends, and its compensation, o1 and CMFB
capacitors are MIM arrays in dummy rings. The trim resistors are unit
segments with dummies at both ends of every row, and the ladder's
capacitors are two MIM arrays in dummy rings. `doc/layout_tiapair.png`,
made by `layout/tiapair.py` and `layout/render.py`, shows the leaves as the
TIA pair places them: the I TIA left of the ladder and the Q TIA, mirrored,
right of it. gopiq_tia itself, which adds Cf and the hold clamps, is still
a schematic parent, so the picture is a floorplan and holds no wiring
between the leaves. Each leaf has a configuration of its own that judges
its DRC, LVS and the pm_dm row through the stability bench with that leaf
extracted; the OTA's netlist there has its parallel fingers merged and its
shorted dummies left out, written by `layout/extract.py` (design notes,
section 9.3). The whole-circuit configuration still simulates the three
leaves as schematics with estimated wire loads, which `make layout` writes
from `spice/estimated/`, because no whole run with the extracted leaves
could be made within the CI budget yet (design notes, section 9.6).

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
because its null moves with the other code, and between two and four bands
a single step moves two codes. A code pushed
against 0 or 63 holds there until its count turns back, and fail is
asserted with done if a frozen code sits against an end. A time-out 40000
clocks (5 ms) after start, or a full-scale count in 4 windows running (no
tone), freezes both codes where they are and asserts done and fail.

The calibration model `gopiq/model.py` takes Q/I at the tone as the
complex, coupled ratio j m H_Q(g) / H_I(p) + k(p) H_Q(g), where
H_Q(g), H_I(p) and the ladder share k(p) come from AC runs of the TIA pair
over every code (`benches/model_tia.sp`) and m, the mixer's share with the
skewed LO, from a transient of the receive path at mid-scale codes
(`benches/model_mixer.sp`). The comparator noise comes from a .noise run
of the preamp with the sampling kT/C (`benches/model_preamp.sp`).
`gopiq/blocks.py` runs these decks through signoff's header and netlist at
the corner that it gives. The model draws the four decisions on the exact
8 MHz sample instants with that noise and with comparator and TIA offsets,
and runs the stepper of `gopiq/stepper.py` window by window. The command
benches of `gopiq/startup.py` use it three ways: `model` sweeps 32 start
phases, the four sign pairs of the bench errors, the three period settings
and five offset cases at every corner and prints settle_ms, the worst time
after which the image rejection stays at 45 dB to the end of a run that
lasts 1 ms past the 5 ms time-out; `calibration` runs the bench's own case
to its codes and simulates the whole circuit there; `agreement` compares
the model with the whole circuit at mid-scale codes.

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

On a fresh clone the first two commands are these:

```
make function    # the whole circuit at tt_27C_1v80, most of an hour
make test        # the tests of the measurement code, under a minute
```

Each target builds what it needs: the Python packages, the logic for
d_cosim, and the drawn blocks with their extractions. The commands are
given in the following table.

| Command | What it does |
|---|---|
| `make function` | Installs the Python packages, builds the logic for d_cosim and the layouts, and runs the whole circuit at tt_27C_1v80 |
| `make test` | Installs the Python packages, builds the logic and passes the tests of the measurement code |
| `make layout` | Draws every block of `layout/gopiq_*.tcl` with Magic into `build/layout/`, writes the OTA's netlist with its fingers merged into `build/pex/`, and the TIA leaves' schematics with estimated wire loads into `build/estimated/` |
| `make logic` | Runs the logic bench and the reset test in Icarus |
| `make flow` | Takes gopiq_cal through the stock sky130hd OpenROAD flow and times it at the slow and fast corners |
| `make signoff` | Runs `signoff run` whole on every configuration in `signoff/` |
| `python3 doc/make_datasheet.py --run NAME` | Writes the datasheet's results table and plots from the `build/signoff` of one whole CI run |

Every bench that contains a drawn block simulates its extracted netlist, so
`signoff sim` and `signoff run` need `make layout` first, which the make
targets do. `.ci/run` installs make, Python, ngspice, Icarus Verilog and
Magic from Debian's packages where the machine lacks them, checks that
`PDK_ROOT` holds sky130A, that `FLOW_HOME` holds OpenROAD-flow-scripts and
that openroad and yosys are on the path, runs `make cosim`, `make layout`
and `make test`, then `signoff run` whole on each configuration in
`signoff/`, the drawn blocks' own started beside the whole circuit's
last benches, and prints
`signoff/pending`. The crossed corners of
`signoff/crossed/gopiq_crossed.toml` are run by hand with `signoff sim`,
outside CI (design notes, section 5).

## 5. Run notes

Run N (`.ci/run` of commit 3deeac6) took 93 minutes on this machine's
eight logical cores, with no other work on the machine: about a minute of
build and unit tests, 80.4 minutes for the spec checks of `gopiq.toml` and
11.4 for its faults, with the five other configurations run one after
another on four cores beside its last benches. That is over the 90
minutes that CI aims at, and under the landing's limit of 120. The
landing run of b5975ca, the commit of run L's circuit before this change,
did not end within 120 minutes: run L had taken 116.8 minutes here with
this work's own runs beside it for its first 35 minutes. The changes
since then are in the design notes, section 9.10: the model and agreement
benches take the TIA, preamp and late-skew mixer runs that the calibration
bench made with the same inputs at the same corner (`gopiq/blocks.py`
keeps them in `build/blockruns` under a hash of the deck, the text of
every file it includes, ngspice's start-up file and ngspice itself, and
each reused run leaves `reused.txt` in its folder), and the drawn blocks'
configurations no longer start side by side. In the following table, CPU
minutes are ngspice's analysis time of one run at tt_27C_1v80 in run N
where its log gives it, otherwise those of `signoff sim` in the work of
run J (user time, with four to eight other runs beside it); wall minutes
are those of each run in run N, taken from the times of its files.

| Bench | Runs in CI | CPU minutes, one run at tt | Wall minutes each in run N | Note |
|---|---|---|---|---|
| function | 4 | 39.3 (run N) | 38.5 to 46.1 | 7.27 us of the whole circuit with the logic under d_cosim and the extracted sign detector |
| calibration | 4 | 28.6 | 27.7 to 32.2 | block runs side by side, then 1.5 us of the whole circuit at the model's codes with a 20 ps step limit |
| agreement | 1 | 27.0 | 21.8 | at tt alone: the whole circuit at mid-scale codes; its block runs are the calibration bench's |
| conversion | 4 | 10.0 | 9.3 to 13.6 | 1.4 us, antenna port, extracted sign detector |
| model | 4 | 10.4 | 5.7 to 8.1 | TIA AC runs and the late-skew mixer run from the calibration bench, the early-skew mixer transient, the sweep of 1920 runs |
| linearity | 4 | 15.8 | 17.0 to 19.4 | four 1.5 us records of one receiver on a fixed grid |
| powerup | 4 | 4.5 | 4.8 to 6.2 | four cases, one with the LO running |
| offset | 30 | 0.93 | 1.0 to 1.6 | mismatch samples at tt, extracted sign detector |
| flow | 1 | | 26.9 | OpenROAD on 2 cores; detailed routing takes most of it |
| logic | 1 | | 1.9 | 40 closed-loop streams and the reset test, Icarus |
| stability, trims, noise | 12 | | under 2.0 | |
| signdet in `gopiq_signdet.toml` | 4 | | 5.4 to 5.8 | with its DRC, LVS and extraction |
| stability in the three TIA leaves' configurations | 12 | | 1.5 to 3.9 | one leaf extracted each |
| noise in `gopiq_hot.toml` | 2 | 0.05 | 0.1 | the noise bench at tt and ff, 85 C, 1.62 V, resistors and capacitors low |
| tia_mismatch | 30 | | under 0.2 | AC runs of the TIA pair at tt |
| faults | 3 | | 11.4 in all | the model bench at four corners under the gain-trim fault, noise at four corners under the T-switch fault, the Icarus count check |

The function bench is the longest single run and starts after the
calibration, conversion, linearity, noise and offset rows, in the order of
the locked rows: 35 minutes into the spec checks in run N. With its 38 to
46 minutes and the faults after it, that sets most of the run's length.
Its single-run time is set by the logic's timing (16 hold clocks, 8
settle clocks and a window of 32 samples at 8 MHz); the tolerances that
would have shortened it moved its figures and were not taken (design
notes, sections 9.7 and 9.10).

The logic fault (gain XOR written as XNOR) is caught by the Icarus count
check in about a second. The circuit fault aimed at the model (gain trim
bit 4) left 716, 10, 1 and 483 of the 1920 model runs unsettled at
tt_27C_1v80, ss_n40C_1v62, ss_85C_1v62 and ff_n40C_1v98 in run N, so settle
read 6 ms at every corner.

Every item still open, with its figure or reason, is listed in
`signoff/pending`. The design review is kept in `doc/design_review.rst` and
the design failures met so far in `doc/design_notes.rst`.

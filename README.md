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

The table below is not yet from the commit that lands. It comes from run
F: `.ci/run` on a clean clone of commit 04fe664 with an empty HOME, beside
a copy of the shared folder, on 8 cores, which passed (exit 0) in 62
minutes with `signoff/gopiq.toml` at SIGNOFF OPEN (28 of 29 spec items,
trim_rotation on `signoff/pending`, every planted fault caught) and
`signoff/gopiq_signdet.toml` at SIGNOFF PASS. Since then the bench errors
of the feedback resistance moved into the benches, the OTA, gain trim and
phase trim were drawn (their resistors now unit segments in the
schematics too), and a T-switch fault was added.

Run I, `.ci/run` of commit 789bc70 on a clean clone with an empty HOME,
was started at the end of this work and had not ended when the session
did, so it gives no verdict. Its benches had run about 55 minutes, several
times their run-F durations, on this machine. The figures it had finished
are given in the following table, all whole-circuit figures with the TIA
pair's leaves as schematics with estimated wire loads and the sign
detector extracted.

| Row | Limit | tt | ss_n40 | ss_85 | ff_n40 |
|---|---|---|---|---|---|
| Image rejection at the model's converged codes, transistors (dB) | 45 min | 53.3 | 54.0 | 56.7 | 59.2 |
| The model's codes, gcode and pcode | | 43, 42 | 42, 43 | 45, 42 | 37, 45 |
| The model's own rating of those codes (dB) | | 51.8 | 56.0 | 56.6 | 61.6 |
| Conversion gain, 50 ohm port to differential TIA output (dB) | 26 min | 29.1 | 28.8 | 26.5 | 31.0 |
| Out-of-band IIP3 (dBm) | -5 min | -1.28 | -3.22 | -1.38 | not ended |
| DSB noise figure, .noise estimate (dB) | 10 max | 8.20 | 7.47 | 9.55 | 7.25 |
| TIA differential loop phase margin (deg) | 45 min | 54.8 | 47.4 | 59.5 | 50.0 |
| TIA common-mode loop phase margin (deg) | 45 min | 88.0 | 75.3 | 87.8 | 88.7 |

The drawn leaves' own configurations were run whole in this work with
`signoff run`: gopiq_ota.toml, gopiq_gaintrim.toml and gopiq_phasetrim.toml
each ended SIGNOFF PASS, with pm_dm at its worst of 47.1, 47.35 and
47.2 degrees (ss_n40C_1v62) with that leaf extracted, DRC clean in both
decks and LVS matched, and the OTA's Miller fault and the gain trim's via
fault both caught by LVS. The margins at the worst corner, from run I where its
bench had ended and from run F for power, against the design targets of the
drawn TIA pair (design notes, section 9.4), are given in the following
table.

| Row | Limit | Target | Worst corner | Figure | Margin to the limit |
|---|---|---|---|---|---|
| gain | 26 dB min | 27 dB | ss_85C_1v62 | 26.5 dB (run I; 27.4 with 18-finger mixer switches, not taken yet) | 0.5 dB |
| nf | 10 dB max | 9.5 dB | ss_85C_1v62 | 9.55 dB (run I; 9.23 with 18-finger mixer switches, not taken yet) | 0.45 dB |
| iip3 | -5 dBm min | -4 dBm | ss_n40C_1v62 | -3.22 dBm (run I) | 1.8 dB |
| pm_dm | 45 deg min | 50 deg | ss_n40C_1v62 | 47.4 deg (run I; 47.1 to 47.35 with one leaf drawn) | 2.1 deg |
| pm_cm | 45 deg min | 60 deg | ss_n40C_1v62 | 75.3 deg (run I) | 30.3 deg |
| power | 10 mW max | 9.5 mW | tt_27C_1v80 | 9.14 mW | 0.86 mW |

The run-F table follows. Its view column says what each figure comes
from. The sign detector is simulated from its extracted layout in every
bench that contains it, and the other blocks from their schematics with
estimated wire loads. The
settle row comes from the calibration model, the image rejection row from
the whole circuit on transistors at the codes that the model reaches at
that corner, and the agreement row compares the two at mid-scale codes.
The table is printed by `doc/make_datasheet.py --markdown` from run F;
tt, ss_n40, ss_85 and ff_n40 stand for the four locked corners, a row at
tt alone shows -- elsewhere, and a mismatch row gives its statistic over
30 samples at tt (both bounds for 3 sigma).

| Row | Limit | tt | ss_n40 | ss_85 | ff_n40 | View | Status |
|---|---|---|---|---|---|---|---|
| Image rejection at the model's converged codes, transistors (dB) | 45 min | 69.8 | 52 | 65.3 | 49.9 | transistors at the model's codes, extracted sign detector | met |
| Image rejection, stretch goal (dB) | 55 min (stretch) | 69.8 | 52 | 65.3 | 49.9 | transistors at the model's codes, extracted sign detector | printed |
| Conversion gain, 50 ohm port to differential TIA output (dB) | 26 min | 29.1 | 28.8 | 26.5 | 31 | schematic, extracted sign detector | met |
| Out-of-band IIP3, tones at +10 and +19 MHz (dBm) | -5 min | -1.28 | -3.38 | -1.38 | -1.15 | schematic | met |
| DSB noise figure, .noise estimate (dB) | 10 max | 8.2 | 7.47 | 9.55 | 7.25 | schematic, .noise estimate | met |
| Residual offset sigma, sign(I) comparator (mV) | 1.5 max | 0.281 |  |  |  | extracted sign detector, 30 samples | met |
| Residual offset sigma, sign(Q) comparator (mV) | 1.5 max | 0.323 |  |  |  | extracted sign detector, 30 samples | met |
| Residual offset sigma, sign(I+Q) comparator (mV) | 1.5 max | 0.318 |  |  |  | extracted sign detector, 30 samples | met |
| Residual offset sigma, sign(I-Q) comparator (mV) | 1.5 max | 0.31 |  |  |  | extracted sign detector, 30 samples | met |
| Comparator decisions against the sampled sign, typical (count) | 0 max | 0 | -- | -- | -- | transistors, extracted sign detector | met |
| Counter contents against the tallied decisions, typical (count) | 0 max | 0 | -- | -- | -- | transistors, extracted sign detector | met |
| Comparator decisions against the sampled sign (count) | 0 max | 0 | 0 | 0 | 0 | transistors, extracted sign detector | met |
| Counter contents against the tallied decisions (count) | 0 max | 0 | 0 | 0 | 0 | transistors, extracted sign detector | met |
| Decisions whose sampled input exceeds 2 mV (count) | 100 min | 125 | 124 | 121 | 128 | transistors, extracted sign detector | met |
| Supply power, LO drive excluded (mW) | 10 max | 9.14 | -- | -- | -- | transistors, extracted sign detector | met |
| LO drive power, reported separately (mW) | reported (stretch) | 1.14 | 0.87 | 0.899 | 1.43 | transistors, extracted sign detector | printed |
| TIA differential loop phase margin, worst path and code (deg) | 45 min | 54.7 | 47.4 | 60.4 | 50 | schematic | met |
| TIA common-mode loop phase margin, worst path and code (deg) | 45 min | 88 | 75.3 | 87.8 | 88.8 | schematic | met |
| Operating point reached after the supply ramp (us) | 20 max | 2.14 | 2.23 | 2.16 | 1.01 | schematic | met |
| Start-up calibration reaches and holds 45 dB, model (ms) | 5 max | 2.82 | 3.02 | 3.12 | 3.12 | model | met |
| Model against transistors, image rejection at mid-scale codes (dB) | 1 max | 0.399 | -- | -- | -- | model against transistors | met |
| Self-checking logic bench around the model (count) | 0 max | 0 | -- | -- | -- | RTL in Icarus | met |
| Unknown outputs after reset, Icarus (count) | 0 max | 0 | -- | -- | -- | RTL in Icarus | met |
| Routed logic, DRC and antenna violations (count) | 0 max | 0 | -- | -- | -- | routed logic | met |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 0 min | 56.4 | -- | -- | -- | routed logic | met |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0 min | 0.104 | -- | -- | -- | routed logic | met |
| Change of \|Q/I\| per gain code at mid scale, positive: a higher gcode raises Q (%) | 0.1 to 0.4 | 0.298 | 0.221 | 0.262 | 0.321 | schematic | met |
| Change of the phase of Q/I per phase code with the tone above the LO (deg) | -0.3 to -0.05 | -0.207 | -0.215 | -0.192 | -0.217 | schematic | met |
| Change of \|Q/I\| per phase code, the pure-rotation budget of the ladder (%) | 0.01 max | 0.00869 | 0.0113 | 0.0341 | 0.0182 | schematic | open |
| Gain trim left beyond the bench errors, mean less 3 sigma of TIA-pair mismatch (%) | 1 min | 3.06 to 6.02 |  |  |  | schematic, 30 samples | met |
| Phase trim left beyond the bench errors, in % of a radian, mean less 3 sigma of TIA-pair mismatch (%) | 1 min | 1.48 to 6.15 |  |  |  | schematic, 30 samples | met |
| Decisions against the held sampled input, 2 mV after 100 mV of the other sign (count) | 0 max | 0 | 0 | 0 | 0 | extracted sign detector | met |

The drawn sign detector passed DRC (KLayout deck and Magic, no
violation) and LVS (297 devices and 12 ports match) in run F, with an area
of 96,027 um^2 and 3,407 fF of extracted wiring. The planted faults were
all caught: the gain trim's bit 4 drawn with the resistors of bit 3 by the
settle row (the model bench), the OTA's Miller capacitors cut to one unit
by pm_dm, the gain XOR written as XNOR by the Icarus count check, and a
dropped via1 on the sign detector's evalb trunk by LVS.

The planted faults now are these. In gopiq.toml the gain XOR written as
XNOR (the Icarus count check), the gain trim's bit 4 written with the
resistors of bit 3 (settle), and the T-switch's series devices without
their fingers (nf, 16.4 dB at ss_85C_1v62 in a signoff sim run of this
work); in gopiq_ota.toml the compensation array wired for one row of seven,
and in gopiq_gaintrim.toml the via row at the output arms' ends left out,
both caught by LVS in `signoff run --only faults`; in gopiq_signdet.toml the
dropped via1 on the evalb trunk. The Miller fault moved to the OTA's own
configuration because a layout fault makes the merged netlist fail its
match with the schematic, which is no catch in the whole circuit's.

In run F the calibration bench's model converged, from mid-scale codes
with the bench errors, to gcode 42 and pcode 41 at tt, 44 and 42 at
ss_n40, 44 and 41 at ss_85 and 37 and 43 at ff_n40, and the model rated
those codes at 60.2, 53.0, 64.6 and 51.2 dB against 69.8, 52.0, 65.3 and
49.9 dB on transistors. The model's sweep of 1920 runs a corner (32 start
phases, four sign pairs, three period settings, five offset cases) left
no run below 45 dB or with fail set; the last freeze came at 4.4 ms and
the lowest image rejection at freeze was 46.5 dB. The trim_rotation row
stays open after three attempts (design notes, sections 3.14 and 8.4),
and the whole circuit still reaches at least 49.9 dB with it.

## 2. Blocks

Each analog block is one subcircuit under `spice/`, listed in the following table.

| Block | Contents |
|---|---|
| gopiq_tswitch | Series-shunt-series NMOS T-switch, one for the antenna and one for the calibration port |
| gopiq_mixer | C_ac of 47 pF, four NMOS switches with CMOS LO buffers on vddlo, 11 pF to ground at each output |
| gopiq_ota | Folded-cascode two-stage Miller OTA: 640-finger PMOS input pair, 1 kOhm poly fold sinks, common mode on the cascode gates, CMFB on the output stage; drawn in `layout/gopiq_ota.tcl` |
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
`signoff/`, the drawn blocks' own beside the whole circuit's, and prints
`signoff/pending`. The crossed corners of
`signoff/crossed/gopiq_crossed.toml` are run by hand with `signoff sim`,
outside CI (design notes, section 5).

## 5. Run notes

Run I of this work, on this session's machine, took several times run F's
durations for the same benches with the same schematic blocks: calibration
44 to 48 minutes a corner, conversion 30 to 39 and linearity 21 at tt, with
eight runs on eight cores. The first 0.25 us of the conversion deck of run
F's own commit took 101 CPU seconds there, against 110 for this commit's,
so the gap is the machine's and not the design's. The stability bench at
tt took 100 s beside eight other runs against under 50 s alone, so the
eight cores give about four cores' throughput when all are busy. At run F's share of the
whole, run I would have needed well over the 120 minutes that the landing
allows, so the benches' CPU time is the first item of the next work. The
drawn blocks' configurations now run beside the whole circuit's in
`.ci/run`, because the whole circuit's last benches leave cores idle. The
time of each bench at one corner in run F is given in the following table,
on 8 cores with the other benches beside it. Each figure is the wall
time of a run, taken from the times of its files; every ngspice run is
single-threaded, so it stands for the CPU time, inflated where more runs
than cores were beside it. The budget is the plan's for each run.

| Bench | Runs in CI | Minutes each | Budget | Note |
|---|---|---|---|---|
| function | 4 | 40.7 to 46.5 | 25 | 7.27 us of the whole circuit with the logic under d_cosim and the extracted sign detector |
| calibration | 4 | 15.0 to 16.1 | 12 | block runs, the model, and 1.5 us of the whole circuit at the model's codes with a 20 ps step limit |
| agreement | 1 | 14.8 | 11 | at tt alone: mixer and AC block runs, and the whole circuit at mid-scale codes |
| conversion | 4 | 10.4 to 13.0 | 6 | 2.8 us, both ports in one run, extracted sign detector |
| model | 4 | 7.5 to 8.2 | 5 | AC runs over 128 codes, two mixer transients and the sweep of 1920 runs, whose Python part takes 6 s |
| linearity | 4 | 6.8 to 8.0 | 8 | four 1.5 us records of one receiver on a fixed grid |
| flow | 1 | 15.9 | 10 | OpenROAD on 2 cores, about 28 CPU minutes; detailed routing takes most of it |
| powerup | 4 | 2.4 to 3.1 | 2 | four cases, one with the LO running |
| offset | 30 | 0.5 to 0.9 | 1.2 | mismatch samples at tt, extracted sign detector |
| logic | 1 | 0.8 | 10 | 40 closed-loop streams of 489,438 clocks and the reset test, Icarus |
| tia_mismatch | 30 | under 0.1 | 0.3 | AC runs of the TIA pair at tt |
| stability, trims, noise | 12 | under 0.5 | 2 | |
| signdet | 4 | under 1.7 | 2 | in `gopiq_signdet.toml`, extracted |
| faults | 4 | 13 in all | | the model bench at four corners under the gain-trim fault, stability at four corners, the Icarus count check, LVS |

The whole `.ci/run` took 62 minutes (367 CPU minutes), against 110. The
spec checks of `gopiq.toml` took 46 minutes of it. Six benches run over
their budgets. The function bench took 41 to 47 minutes against 25 to 30
in run D: the logic under d_cosim now holds the stepper, and the calibration
and agreement runs shared the cores with it. The calibration and agreement
benches carry the 20 ps step limit that their one-period fits need (design
notes, section 8.1), and the model bench two mixer transients with the
same limit. None was shortened in this change.

The logic fault (gain XOR written as XNOR) is caught by the Icarus count
check in about a second. The logic bench takes about 45 seconds and was not
run under that fault in run F, so the count check stays its catch. The
circuit fault aimed at the model is caught by the settle row: in run F it
left 432 of 1920 runs unsettled at tt_27C_1v80 and 700 at ff_n40C_1v98,
and none at the two ss corners.

Every item still open, with its figure or reason, is listed in
`signoff/pending`. The design review is kept in `doc/design_review.rst` and
the design failures met so far in `doc/design_notes.rst`.

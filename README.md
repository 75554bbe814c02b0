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

Every figure below comes from the schematic with estimated wire loads. None
comes from an extracted layout, and none from the model, which is not built
yet. All of them come from one run, run C, which is `.ci/run` on a clean
clone of commit 87139c3 with an empty HOME, on 8 cores. It passed, with
`signoff run signoff/gopiq.toml` ending SIGNOFF OPEN. The commit that lands
differs from 87139c3 in documents, comments, the reasons in
`signoff/pending`, the stimulus of the sign detector bench (which CI does
not run) and the install step of `.ci/run`, none of which moves a figure of
the table. The rows
are summarised in the following table, with tt, ss_n40, ss_85 and ff_n40
standing for the four locked corners.

| Row | Limit | tt | ss_n40 | ss_85 | ff_n40 | Status |
|---|---|---|---|---|---|---|
| Image rejection at mid-scale codes (dB) | 45 min | 30.5 | 30.8 | 30.7 | 30.9 | open, the model and stepper are not built |
| Conversion gain (dB) | 26 min | 29.1 | 28.7 | 26.7 | 30.9 | met |
| Out-of-band IIP3 (dBm) | -5 min | no figure | +10.9 | no figure | no figure | open, IM3 near the solver floor |
| DSB noise figure, .noise estimate (dB) | 10 max | 21.3 | 21.5 | 21.2 | 21.1 | open, OTA noise |
| Offset sigma I, Q, I+Q, I-Q (mV, 30 samples at tt) | 1.5 max | 0.17, 0.24, 0.20, 0.26 | | | | met |
| Decision errors (count) | 0 max | 0 | 0 | 0 | 0 | met |
| Tally errors (count) | 0 max | 0 | 0 | 0 | 0 | met |
| Decisions checked above 2 mV (count) | 100 min | 124 | 124 | 126 | 127 | met |
| Supply power, LO drive excluded (mW) | 10 max | 7.23 | 6.08 | 6.41 | 7.99 | met |
| LO drive power (mW) | reported | 1.15 | 0.87 | 0.90 | 1.43 | reported |
| DM loop phase margin, worst case (deg) | 45 min | 72.5 | 73.9 | 69.5 | 74.8 | met |
| CM loop phase margin, worst case (deg) | 45 min | 84.3 | 78.8 | 89.9 | 80.5 | met |
| Start-up settling, worst case (us) | 20 max | 2.14 | 2.41 | 2.18 | 2.01 | met |
| Gain trim step at mid scale (%/code) | 0.1 to 0.4 | +0.195 | +0.148 | +0.171 | +0.211 | met |
| Phase trim step (deg/code) | -0.3 to -0.05 | -0.149 | -0.151 | -0.145 | -0.150 | met |
| Gain change per phase code (%/code) | 0.01 max | 0.024 | 0.029 | 0.028 | 0.018 | open |
| Settling of calibration, model agreement, logic bench, reset, flow | | | | | | not built |

The last three trim rows are the project's own. They show the polarity of
the sign table: a higher gcode raises |Q|, and a higher pcode lowers the
phase of Q/I for the calibration tone. The power row is judged at tt alone.

The function bench's log checks the sign of the 32-sample gain count
against |Q| - |I| (review item R2). At tt and ss_n40 the counts are -6 and
-4 with |Q| below |I|, which is the right sign. At ss_85 and ff_n40 both
32-sample counts read zero, so the log reports the sign as unresolved
there. The trims bench shows the same polarity at every corner.

## 2. Blocks

Each analog block is one subcircuit under `spice/`, listed in the following table.

| Block | Contents |
|---|---|
| gopiq_tswitch | Series-shunt-series NMOS T-switch, one for the antenna and one for the calibration port |
| gopiq_mixer | C_ac of 47 pF, four NMOS switches with CMOS LO buffers on vddlo, 11 pF to ground at each output |
| gopiq_ota | Folded-cascode two-stage Miller OTA: 640-finger PMOS input pair, 1 kOhm poly fold sinks, common mode on the cascode gates, CMFB on the output stage |
| gopiq_gaintrim | T feedback network of 5.73 um poly pairs with a 6-bit binary conductance bank in its shunt leg, Rt 2700 to 3300 Ohm |
| gopiq_tia | OTA, trimmed T network, Cf of 21.2 pF and input hold clamps |
| gopiq_phasetrim | Two 6-bit R-2R ladders from the I outputs into the Q summing nodes, a MIM capacitor across every element with R C = 1.6 Rt Cf |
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
accumulators, the period counter and the hold timer. Its codes stay at mid
scale (100000), because the code stepper is not built yet.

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
| clk, rst_n | input | 8 MHz clock, asynchronous active-low reset |
| start | input | Starts calibration: calmode is asserted |
| period[1:0] | input | 32 (test setting), 800, 1600 or 3200 samples |
| si, sq, ssum, sdiff | input | Comparator decisions |
| gcode[5:0], pcode[5:0] | output | Trim codes |
| calmode, hold | output | Port select, and TIA hold during reset and 16 clocks after |
| done, fail | output | Held low until the stepper is built |
| phase_count, gain_count | output | 14-bit signed accumulators, counting from 8 clocks after hold falls |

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

`make layout` must run before any bench that contains the sign detector,
because the benches simulate its extracted netlist. `.ci/run` installs make,
Python, ngspice, Icarus Verilog and Magic from Debian's packages where the
machine lacks them, checks that `PDK_ROOT` holds sky130A, runs `make cosim`,
`make layout` and `make test`, then `signoff run` whole on each
configuration in `signoff/`, and prints `signoff/pending`. The crossed
corners of `signoff/crossed/gopiq_crossed.toml` are run by hand with
`signoff sim`, outside CI (design notes, section 5).

## 5. Run notes

The time of each bench at one corner is given in the following table,
from run C on 8 cores with the other benches beside it. Each ngspice run is
single-threaded, so its wall time, taken from its files, stands for its CPU
time.

| Bench | Runs in CI | CPU minutes each | Note |
|---|---|---|---|
| function | 4 | 15.6 to 19.5 | 7.27 us of the whole circuit with the logic under d_cosim |
| linearity | 4 | 15.4 to 17.3 | 4.6 us of the receive path at reltol 1e-4 |
| conversion | 4 | 7.3 to 9.2 | 2.8 us, both ports in one run |
| calibration | 4 | 5.3 to 7.2 | 2.0 us of the whole circuit at mid-scale codes |
| powerup | 4 | 2.8 to 3.1 | four cases, one with the LO running |
| offset | 30 | 0.4 to 0.5 | mismatch samples at tt |
| stability, trims, noise | 12 | under 1 | |
| faults | 2 | 1 in all | the Icarus count check, and stability at 4 corners |

The whole `.ci/run` took 33 minutes (218 CPU minutes). The sign detector
bench (`signdet`, 1.3 minutes a corner) has no row in this configuration,
so CI does not run it. It was run with `signoff sim` at the four corners
for the change of the bottom-plate reset (design notes, section 2.4).

The logic fault (gain XOR written as XNOR) is caught by the Icarus count
check rather than by tally_tt, because a rerun of the whole circuit would
add 16 to 20 minutes to CI. The unit test of the tally check shows that the same
slip gives 32 tally errors in 32 samples.

Every item still open, with its figure or reason, is listed in
`signoff/pending`. The design review is kept in `doc/design_review.rst` and
the design failures met so far in `doc/design_notes.rst`.

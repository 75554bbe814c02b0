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

RESULTS_TABLE

## 2. Use

The project needs the sign-off command `signoff`, which is installed on this
machine. Only SIGNOFF PASS, the last line of `signoff run`, is signed off;
SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make function` | Installs the Python packages, builds the logic for d_cosim and runs the whole circuit at tt_27C_1v80 |
| `make test` | Installs the Python packages, builds the logic and passes the tests of the measurement code |

`.ci/run` runs `make test`, then `signoff run` whole on each configuration in
`signoff/`, and prints `signoff/pending`.

RUN_NOTES

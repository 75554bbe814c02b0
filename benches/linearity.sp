gopiq out-of-band IIP3: tones at LO + 10 MHz and LO + 19 MHz, IM3 at the 1 MHz IF
* ==============================================================================
* linearity.sp  Two-tone IM3, no-tone floor and in-band gain
* ==============================================================================
* One receiver runs four transients of 1.5 us from its operating point: no
* tone, two tones at -28 dBm, two tones at -25 dBm, and one in-band tone at
* LO + 1 MHz and -40 dBm. Each run is fitted over the same 1 us window, so the
* no-tone run shows the floor of the IM3 bin on the same time points.
*
* The step is fixed at 1/64 of the LO period and the truncation-error control
* is switched off with a large trtol. Every LO period is then computed on the
* same grid, so the solver's error repeats with the LO and stays out of the
* 1 MHz bin. With adaptive steps at reltol 1e-4 the no-tone bin read 3 to
* 10 uV. Gear integration is used because the trapezoidal rule on a fixed
* grid gave IM3 that jumped between 20 and 72 uV with the grid.
*
* Tones rise over 250 ns on a raised cosine. A tone switched on at once leaves
* a tail of its 118 mV output that decays with the 63 ns TIA pole and still
* held about 10 uV at the window. The window opens at 0.5 us: at
* ss_n40C_1v62 and ff_n40C_1v98 a window from 0.6 us moved IIP3 by 0.02 and
* 0.06 dB.
*
* The TIA outputs are loaded by 0.8 pF MIM caps in place of the sign
* detector. Its 8 MHz sampling moves no product of the 10 and 19 MHz tones to
* 1 MHz.
* KLU solves the same equations as Sparse 1.3 (design notes, section 9.7).
.options reltol=1e-4 trtol=1e4 method=gear klu
.param tlo      = {1/432.92e6}
.param flo      = 432.92e6
.param flow     = {flo+10e6}
.param fhigh    = {flo+19e6}
.param fgain    = {flo+1e6}
.param emflow   = 25.1785e-3
.param emfhigh  = 35.5656e-3
.param emfgain  = 6.32456e-3
.param rampstart   = 0
.param ramptime    = 250n
.param windowstart = 0.5u
.param windowstop  = 1.5u
.param tstep       = {tlo/64}
.csparam flo         = {flo}
.csparam emflow      = {emflow}
.csparam emfhigh     = {emfhigh}
.csparam emfgain     = {emfgain}
.csparam windowstart = {windowstart}
.csparam windowstop  = {windowstop}
.csparam tstep       = {tstep}

vdd   vdd   0 {vdd}
vddlo vddlo 0 {vdd}

* ------------------------------------------------------------------------------
* LO phases and control
* ------------------------------------------------------------------------------
* Smooth 40 ps LO edges instead of PULSE breakpoints, which tripled the time points
.param klo = 26
.func lophase(td) {vdd/2*(1 + tanh(klo*(cos(2*pi*(time - td)/tlo) - cos(pi/4))))}
blo0    lo0_s    0 v={lophase(0)}
blo90   lo90_s   0 v={lophase(tlo/4)}
blo180  lo180_s  0 v={lophase(tlo/2)}
blo270  lo270_s  0 v={lophase(3*tlo/4)}

vhold hold_s 0 pulse({vdd} 0 20n 1n 1n 10u 20u)

* ------------------------------------------------------------------------------
* Antenna EMF
* ------------------------------------------------------------------------------
* Peak EMFs are the values of vtwo and vgain, which alter sets between runs.
* The B-sources name their parameters bare, because brace expressions inside
* a B-source formula are evaluated wrongly.
vtwo  two  0 0
vgain gain 0 0
bramp ramp 0 v = 0.5*(1 - cos(pi*min(max((time - rampstart)/ramptime, 0), 1)))
bant ant_s 0 v = v(ramp)*(v(two)*(sin(2*pi*flow*time) + sin(2*pi*fhigh*time))
+ + v(gain)*sin(2*pi*fgain*time))
rant ant_s ant 50
rcal cal   0   50

* ------------------------------------------------------------------------------
* Receiver, codes at mid scale
* ------------------------------------------------------------------------------
rlo0   lo0_s   lo0   50
rlo90  lo90_s  lo90  50
rlo180 lo180_s lo180 50
rlo270 lo270_s lo270 50
rhold  hold_s  hold  1k
rmode  mode    0     1k
iiref  vdd     iref  10u

xbias vdd 0 iref vcm ibi ibq ibc gopiq_bias
xrx vdd 0 vddlo ant cal lo0 lo90 lo180 lo270 mode hold
+ vdd 0 0 0 0 0 vdd 0 0 0 0 0
+ ip in qp qn vcm ibi ibq gopiq_rx

* sign detector stand-in: its bias diode and 0.8 pF per output
xmbc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcip ip 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin in 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.include $ROOT/spice/gopiq_tia.spice
.include $ROOT/spice/gopiq_rx.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)

* one run per record, each from its own operating point
tran $&tstep $&windowstop 0 $&tstep
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
wrdata linearity_floor.txt out_i out_q

alter vtwo = $&emflow
tran $&tstep $&windowstop 0 $&tstep
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
wrdata linearity_low.txt out_i out_q

alter vtwo = $&emfhigh
tran $&tstep $&windowstop 0 $&tstep
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
wrdata linearity_high.txt out_i out_q

alter vtwo = 0
alter vgain = $&emfgain
tran $&tstep $&windowstop 0 $&tstep
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
wrdata linearity_gain.txt out_i out_q

echo "im3_hz 1e6" > linearity_settings.txt
echo "blocker_low_hz 10e6" >> linearity_settings.txt
echo "blocker_high_hz 19e6" >> linearity_settings.txt
echo "lo_hz $&flo" >> linearity_settings.txt
echo "window_start_s $&windowstart" >> linearity_settings.txt
echo "window_stop_s $&windowstop" >> linearity_settings.txt
echo "low_emf_v $&emflow" >> linearity_settings.txt
echo "high_emf_v $&emfhigh" >> linearity_settings.txt
echo "gain_emf_v $&emfgain" >> linearity_settings.txt
rusage time
.endc
.end

gopiq out-of-band IIP3: tones at LO + 10 MHz and LO + 19 MHz, IM3 at the 1 MHz IF
* ==============================================================================
* linearity.sp  Two-tone IM3 at two levels and in-band gain
* ==============================================================================
* One receiver in receive mode sees three segments at the antenna port: two
* tones at -28 dBm each, the same tones at -25 dBm, then one tone at
* LO + 1 MHz and -40 dBm for the in-band gain. Segments are joined by 100 ns
* ramps and each is fitted over one whole 1 us period after 300 ns of
* settling (800 ns after start-up), so the transients stay out of the IM3
* bin.
*
* IM3 at these levels is tens of microvolts at the outputs. At the default
* reltol of 1e-3 the solver leaves a floor near 0.1 mV in every 1 MHz bin,
* so this deck runs at reltol 1e-4, and gopiq.linearity prints no IIP3
* unless IM3 rises near 3 dB per dB between the two levels.
*
* The TIA outputs are loaded by 0.8 pF MIM caps in place of the sign
* detector. The sign detector more than doubles the CPU time of this 4.6 us
* run, and its 8 MHz sampling moves no product of the 10 and 19 MHz tones to
* 1 MHz.
.options reltol=1e-4
.param tlo      = {1/432.92e6}
.param flo      = 432.92e6
.param flow     = {flo+10e6}
.param fhigh    = {flo+19e6}
.param fgain    = {flo+1e6}
.param emflow   = 25.1785e-3
.param emfhigh  = 35.5656e-3
.param emfgain  = 6.32456e-3
.param lowstart  = 0.8u
.param lowstop   = 1.8u
.param highstart = 2.2u
.param highstop  = 3.2u
.param gainstart = 3.6u
.param gainstop  = 4.6u
.csparam emflow    = {emflow}
.csparam emfhigh   = {emfhigh}
.csparam emfgain   = {emfgain}
.csparam lowstart  = {lowstart}
.csparam lowstop   = {lowstop}
.csparam highstart = {highstart}
.csparam highstop  = {highstop}
.csparam gainstart = {gainstart}
.csparam gainstop  = {gainstop}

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
rlo0   lo0_s   lo0   50
rlo90  lo90_s  lo90  50
rlo180 lo180_s lo180 50
rlo270 lo270_s lo270 50

vhold hold_s 0 pulse({vdd} 0 20n 1n 1n 10u 20u)
rhold hold_s hold 1k
vmode mode_s 0 0
rmode mode_s mode 1k

iiref vdd iref 10u

* ------------------------------------------------------------------------------
* Antenna port
* ------------------------------------------------------------------------------
* Segment envelopes. The B-source names its parameters bare, because brace
* expressions inside its formula are evaluated wrongly.
vwlow  wlow  0 pwl(0 1 {lowstop} 1 {lowstop+100n} 0)
vwhigh whigh 0 pwl(0 0 {lowstop} 0 {lowstop+100n} 1 {highstop} 1 {highstop+100n} 0)
vwgain wgain 0 pwl(0 0 {highstop} 0 {highstop+100n} 1)
bant ant_s 0 v = (emflow*v(wlow) + emfhigh*v(whigh))
+ * (sin(2*pi*flow*time) + sin(2*pi*fhigh*time))
+ + emfgain*v(wgain)*sin(2*pi*fgain*time)
rant ant_s ant 50
vcal cal_s 0 0
rcal cal_s cal 50

* ------------------------------------------------------------------------------
* Receive path, codes at mid scale
* ------------------------------------------------------------------------------
xbias vdd 0 iref vcm ibi ibq ibc gopiq_bias
xrx vdd 0 vddlo ant cal lo0 lo90 lo180 lo270 mode hold
+ vdd 0 0 0 0 0 vdd 0 0 0 0 0
+ ip in qp qn vcm ibi ibq gopiq_rx rscale_q=1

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
save v(ip) v(in) v(qp) v(qn)
tran 10p 4.6u 0 50p
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
set wr_singlescale
set wr_vecnames
wrdata linearity_waves.txt out_i out_q
echo "im3_hz 1e6" > linearity_settings.txt
echo "low_emf_v $&emflow" >> linearity_settings.txt
echo "low_start_s $&lowstart" >> linearity_settings.txt
echo "low_stop_s $&lowstop" >> linearity_settings.txt
echo "high_emf_v $&emfhigh" >> linearity_settings.txt
echo "high_start_s $&highstart" >> linearity_settings.txt
echo "high_stop_s $&highstop" >> linearity_settings.txt
echo "gain_emf_v $&emfgain" >> linearity_settings.txt
echo "gain_start_s $&gainstart" >> linearity_settings.txt
echo "gain_stop_s $&gainstop" >> linearity_settings.txt
rusage time
.endc
.end

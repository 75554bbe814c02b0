gopiq model block run: mixer with the skewed LO into the TIA pair
* ==============================================================================
* model_mixer.sp  Receiver at mid-scale codes without the sign detector
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/gopiq_tia.spice

.param flo       = 432.92e6
.param tlo       = {1/flo}
.param tskew     = 19.25p
.param fcal      = {flo + 1.01e6}
.param skew_sign = @SKEW@

vvdd   vdd   0 {vdd}
vvddlo vddlo 0 {vdd}

* ------------------------------------------------------------------------------
* LO phases, smooth 40 ps edges as in the receiver benches
* ------------------------------------------------------------------------------
* lo90 and lo270 are late by 3 degrees for skew_sign = 1, early for -1
.param klo = 26
.func lophase(td) {vdd/2*(1 + tanh(klo*(cos(2*pi*flo*(time - td)) - cos(pi/4))))}
blo0   lo0s   0 v={lophase(0)}
blo90  lo90s  0 v={lophase(tlo/4 + skew_sign*tskew)}
blo180 lo180s 0 v={lophase(tlo/2)}
blo270 lo270s 0 v={lophase(3*tlo/4 + skew_sign*tskew)}
rlo0   lo0s   lo0   50
rlo90  lo90s  lo90  50
rlo180 lo180s lo180 50
rlo270 lo270s lo270 50

* ------------------------------------------------------------------------------
* Calibration port, -35 dBm available
* ------------------------------------------------------------------------------
vtone tone 0 sin(0 11.25m {fcal} 0 0 0)
rcal  tone cal 50

* ------------------------------------------------------------------------------
* Receive path at mid-scale codes, wired as gopiq_rx
* ------------------------------------------------------------------------------
iref vdd iref dc 10u
xbias vdd 0 iref vcm ibi ibq ibc gopiq_bias
xmbc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
vhold hold 0 0
vhigh high 0 {vdd}

xsw   vdd 0 cal rfin high gopiq_tswitch
xmix  vdd 0 vddlo rfin lo0 lo90 lo180 lo270 bip bin bqp bqn gopiq_mixer
xtiai vdd 0 bip bin ip in vcm ibi hold high 0 0 0 0 0 gopiq_tia
xtiaq vdd 0 bqp bqn qp qn vcm ibq hold high 0 0 0 0 0 gopiq_tia
@ERROR@
xptrim vdd 0 ip in bqp bqn high 0 0 0 0 0 gopiq_phasetrim

* wire loads of gopiq_rx, and the sign detector's 4 x 200 fF per output
cwr   rfin 0 40f
cwip  bip  0 30f
cwin  bin  0 30f
cwqp  bqp  0 30f
cwqn  bqn  0 30f
cwoip ip   0 40f
cwoin in   0 40f
cwoqp qp   0 40f
cwoqn qn   0 40f
xlip ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlin in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqp qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqn qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* A 20 ps step limit and ngspice's own tolerances: with bypass and a loose
* truncation tolerance, or no step limit, Q/I moved by 1 to 2% and 0.5 deg
* between one-period windows.
* KLU solves the same equations as Sparse 1.3 (design notes, section 9.7).
.options interp klu
.save v(ip) v(in) v(qp) v(qn)
.tran 0.5n @STOP@ 0 20p

.control
set num_threads=1
run
wrdata model_mixer.txt v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end

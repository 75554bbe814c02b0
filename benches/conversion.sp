gopiq conversion gain: antenna port in receive mode
* ==============================================================================
* conversion.sp  Conversion gain of the antenna port at the 1 MHz IF
* ==============================================================================
* calmode is held low, so the antenna port drives the mixer. The calibration
* port's gain in calibration mode is measured by the calibration bench, whose
* whole-circuit run already carries the calibration tone in that mode.
.param tlo      = {1/432.92e6}
.param frf      = 433.92e6
.param fif      = 1e6
.param emf      = 6.32456e-3
.param antstart = 0.4u
.param antstop  = 1.4u
.csparam emf      = {emf}
.csparam fif      = {fif}
.csparam antstart = {antstart}
.csparam antstop  = {antstop}

vdd   vdd   0 {vdd}
vddlo vddlo 0 {vdd}

* ------------------------------------------------------------------------------
* LO phases, clock and control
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

vclk  clk_s  0 pulse(0 {vdd} 20n 200p 200p 62.3n 125n)
rclk  clk_s  clk  100
vhold hold_s 0 pulse({vdd} 0 20n 1n 1n 10u 20u)
rhold hold_s hold 1k
vmode mode_s 0 0
rmode mode_s mode 1k

iiref vdd iref 10u

* ------------------------------------------------------------------------------
* Ports: -40 dBm at the antenna, calibration port terminated
* ------------------------------------------------------------------------------
vant ant_s 0 sin(0 {emf} {frf})
rant ant_s ant 50
rcal cal 0 50

* ------------------------------------------------------------------------------
* Receiver, codes at mid scale
* ------------------------------------------------------------------------------
xdut vdd 0 vddlo ant cal lo0 lo90 lo180 lo270 clk iref mode hold
+ vdd 0 0 0 0 0 vdd 0 0 0 0 0
+ ip in qp qn si sq ssum sdiff gopiq

* KLU: the same equations as Sparse 1.3; on the first 2.3 us of the function
* deck it took 285 s against 375 s (design notes, section 9.7)
.options bypass=1 klu
.include $ROOT/spice/gopiq_tia.spice
.include $ROOT/spice/gopiq_signdet.spice
.include $ROOT/spice/gopiq_rx.spice
.include $ROOT/spice/gopiq.spice

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
tran 0.5n 1.4u
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
set wr_singlescale
set wr_vecnames
wrdata conversion_waves.txt out_i out_q
echo "emf_v $&emf" > conversion_settings.txt
echo "if_hz $&fif" >> conversion_settings.txt
echo "ant_start_s $&antstart" >> conversion_settings.txt
echo "ant_stop_s $&antstop" >> conversion_settings.txt
rusage time
.endc
.end

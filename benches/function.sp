gopiq whole circuit from mid-scale codes, 32 samples with the calibration tone
* ==============================================================================
* function.sp  Whole circuit with the logic under d_cosim
* ==============================================================================
.include $ROOT/spice/gopiq_tia.spice
.include $ROOT/spice/gopiq_signdet.spice
.include $ROOT/spice/gopiq_rx.spice
.include $ROOT/spice/gopiq.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param flo    = 432.92e6
.param tlo    = {1/flo}
.param tskew  = 19.25p
.param fcal   = {flo + 1.01e6}
.param tclk   = 125n
.param trst   = 100n
.param tlo_on = 1.8u
.param tstop  = 7.27u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vvddlo vddlo 0 {vdd}
iiref  vdd   iref 10u

* supply charge meters, integrated at every time point
bqdd  qdd  0 i=i(vvdd)
cqdd  qdd  0 1
rqdd  qdd  0 1e12
bqlo  qlo  0 i=i(vvddlo)
cqlo  qlo  0 1
rqlo  qlo  0 1e12

* ------------------------------------------------------------------------------
* LO phases, 25% duty, lo90 and lo270 skewed by 3 degrees
* ------------------------------------------------------------------------------
* Smooth 40 ps edges instead of PULSE breakpoints, because the breakpoints at
* every LO edge tripled the time points. The LO starts 0.26 us before hold is
* released, which saves 1.8 us of LO edges while the TIA inputs are clamped.
.param klo = 26
.func loen()      {0.5*(1 + tanh((time - tlo_on)/1n))}
.func lophase(td) {vdd/2*(1 + tanh(klo*(cos(2*pi*flo*(time - td)) - cos(pi/4))))}
blo0   lo0s   0 v={loen()*lophase(0)}
blo90  lo90s  0 v={loen()*lophase(tlo/4 + tskew)}
blo180 lo180s 0 v={loen()*lophase(tlo/2)}
blo270 lo270s 0 v={loen()*lophase(3*tlo/4 + tskew)}
rlo0   lo0s   lo0   50
rlo90  lo90s  lo90  50
rlo180 lo180s lo180 50
rlo270 lo270s lo270 50

* ------------------------------------------------------------------------------
* Ports: calibration tone at -35 dBm available, antenna terminated
* ------------------------------------------------------------------------------
* The tone phase puts the 32 samples where the ideal counts of the bench
* errors read -4 (gain) and +4 (phase), so the sign check of the gain count
* has two counts of margin; 65 to 80 degrees give the same counts.
vcal  cals cal_src 0
vtone cal_src 0 sin(0 11.25m {fcal} 0 0 72.5)
rcal  cals cal 50
rant  ant  0   50

* ------------------------------------------------------------------------------
* Clock and control
* ------------------------------------------------------------------------------
vclk   clks  0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk   clks  clk 50
vrst   rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vstart start 0 {vdd}
vper1  per1  0 0
vper0  per0  0 0

* ------------------------------------------------------------------------------
* Logic, gopiq_cal under Icarus
* ------------------------------------------------------------------------------
aadc [clk rst_n start per1 per0 si sq ssum sdiff]
+    [dclk drst dstart dper1 dper0 dsi dsq dssum dsdiff] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acal [dclk drst dstart dper1 dper0 dsi dsq dssum dsdiff]
+    [dg5 dg4 dg3 dg2 dg1 dg0 dp5 dp4 dp3 dp2 dp1 dp0 dcalmode dhold ddone dfail
+     dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+     dk13 dk12 dk11 dk10 dk9 dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0] gopiq_cal
.model gopiq_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gopiq_cal.vvp"]

* output drivers of the logic, each behind 1 kOhm of cell output resistance
adrv [dg5 dg4 dg3 dg2 dg1 dg0 dp5 dp4 dp3 dp2 dp1 dp0 dcalmode dhold]
+    [lg5 lg4 lg3 lg2 lg1 lg0 lp5 lp4 lp3 lp2 lp1 lp0 lcalmode lhold] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
rg5 lg5 gcode5 1k
rg4 lg4 gcode4 1k
rg3 lg3 gcode3 1k
rg2 lg2 gcode2 1k
rg1 lg1 gcode1 1k
rg0 lg0 gcode0 1k
rp5 lp5 pcode5 1k
rp4 lp4 pcode4 1k
rp3 lp3 pcode3 1k
rp2 lp2 pcode2 1k
rp1 lp1 pcode1 1k
rp0 lp0 pcode0 1k
rcm lcalmode calmode 1k
rhd lhold    hold    1k

* counters, observed only
aobs [dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+     dk13 dk12 dk11 dk10 dk9 dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0]
+    [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+     k13 k12 k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] to_observe
.model to_observe dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Device under test, Q feedback resistors 5% low
* ------------------------------------------------------------------------------
xdut vdd 0 vddlo ant cal lo0 lo90 lo180 lo270 clk iref calmode hold
+ gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0
+ ip in qp qn si sq ssum sdiff gopiq
* bench error: Q feedback resistance 5% low, 19 Rt across each Q path
xelp xdut.xrx.bqp qn 0 sky130_fd_pr__res_high_po_0p35 l=56.44
xeln xdut.xrx.bqn qp 0 sky130_fd_pr__res_high_po_0p35 l=56.44

* ------------------------------------------------------------------------------
* Sampled-value probe: an ideal track and hold on each channel's plates
* ------------------------------------------------------------------------------
* Once share has joined the top plates, the bottom-plate difference is minus
* the charge each channel took when its bottom plates floated, which is what
* the comparator latches when share falls. The probe tracks while share is
* high and holds from its fall. It reads only nets that the extracted sign
* detector names, draws no current and only feeds the waveform file.
.param csamp = 1p
.model probe_switch sw(vt={vdd/2} vh=0 ron=1 roff=1e15)
bti tri 0 v=v(xdut.xsd.ibn) - v(xdut.xsd.ibp)
btq trq 0 v=v(xdut.xsd.qbn) - v(xdut.xsd.qbp)
bts trs 0 v=v(xdut.xsd.sbn) - v(xdut.xsd.sbp)
btd trd 0 v=v(xdut.xsd.dbn) - v(xdut.xsd.dbp)
shi tri hi xdut.xsd.share 0 probe_switch
shq trq hq xdut.xsd.share 0 probe_switch
shs trs hs xdut.xsd.share 0 probe_switch
shd trd hd xdut.xsd.share 0 probe_switch
chi hi 0 {csamp}
chq hq 0 {csamp}
chs hs 0 {csamp}
chd hd 0 {csamp}

* decision loads, one logic input each
csi    si    0 5f
csq    sq    0 5f
cssum  ssum  0 5f
csdiff sdiff 0 5f

.save v(clk) v(xdut.xsd.store) v(ip) v(in) v(qp) v(qn) v(si) v(sq) v(ssum) v(sdiff)
.save v(hold) v(calmode) v(qdd) v(qlo) v(hi) v(hq) v(hs) v(hd)
.save v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.save v(k13) v(k12) v(k11) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
.ic v(qdd)=0 v(qlo)=0
.csparam vsupply = {vdd}
.csparam twin_a  = 3.2u
.csparam twin_b  = 7.2u
* KLU: the same equations as Sparse 1.3; on the first 2.3 us of the function
* deck it took 285 s against 375 s (design notes, section 9.7)
.options interp xtrtol=7 bypass=1 klu
.tran 0.5n {tstop}

.control
set num_threads=1
run
rusage time

* power over the counting window, from the charge meters
meas tran qdd_a find v(qdd) at=$&twin_a
meas tran qdd_b find v(qdd) at=$&twin_b
meas tran qlo_a find v(qlo) at=$&twin_a
meas tran qlo_b find v(qlo) at=$&twin_b
let power_mw    = 1e3 * vsupply * (qdd_b - qdd_a) / (twin_b - twin_a)
let lo_power_mw = 1e3 * vsupply * (qlo_b - qlo_a) / (twin_b - twin_a)
echo "power_mw = $&power_mw"
echo "lo_power_mw = $&lo_power_mw"

wrdata function_waves.txt v(clk) v(xdut.xsd.store) v(ip) v(in) v(qp) v(qn) v(hi) v(hq) v(hs) v(hd) v(si) v(sq) v(ssum) v(sdiff) v(hold) v(calmode) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(k13) v(k12) v(k11) v(k10) v(k9) v(k8) v(k7) v(k6) v(k5) v(k4) v(k3) v(k2) v(k1) v(k0)
.endc
.end

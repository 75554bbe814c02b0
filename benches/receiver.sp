gopiq image rejection on transistors at fixed codes
* ==============================================================================
* receiver.sp  Whole circuit at fixed codes, calibration tone on
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/gopiq_tia.spice
.include @ROOT@/spice/gopiq_rx.spice
.include @ROOT@/spice/gopiq.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param flo    = 432.92e6
.param tlo    = {1/flo}
.param tskew  = 19.25p
.param fcal   = {flo + 1.01e6}
.param tclk   = 125n
.param trst   = 100n
.param tlo_on = 0
.param thold  = 0.1u
.param tstop  = @STOP@

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vvddlo vddlo 0 {vdd}
iiref  vdd   iref 10u


* ------------------------------------------------------------------------------
* LO phases, 25% duty, lo90 and lo270 skewed by 3 degrees
* ------------------------------------------------------------------------------
* Smooth 40 ps edges instead of PULSE breakpoints, because the breakpoints at
* every LO edge tripled the time points.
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
vcal  cals cal_src 0
vtone cal_src 0 sin(0 @EMF@ {fcal} 0 0 0)
rcal  cals cal 50
rant  ant  0   50

* ------------------------------------------------------------------------------
* Clock and control: calibration mode, codes from the model
* ------------------------------------------------------------------------------
* The comparators run, because they load the TIAs during calibration too.
vclk  clks  0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clks  clk 50
vhold holds 0 pwl(0 {vdd} {thold} {vdd} {thold+1n} 0)
rhold holds hold 1k
vhigh high 0 {vdd}
rcm   high calmode 1k
vg5 gd5 0 {@G5@*vdd}
vg4 gd4 0 {@G4@*vdd}
vg3 gd3 0 {@G3@*vdd}
vg2 gd2 0 {@G2@*vdd}
vg1 gd1 0 {@G1@*vdd}
vg0 gd0 0 {@G0@*vdd}
vp5 pd5 0 {@P5@*vdd}
vp4 pd4 0 {@P4@*vdd}
vp3 pd3 0 {@P3@*vdd}
vp2 pd2 0 {@P2@*vdd}
vp1 pd1 0 {@P1@*vdd}
vp0 pd0 0 {@P0@*vdd}
rg5 gd5 gcode5 1k
rg4 gd4 gcode4 1k
rg3 gd3 gcode3 1k
rg2 gd2 gcode2 1k
rg1 gd1 gcode1 1k
rg0 gd0 gcode0 1k
rp5 pd5 pcode5 1k
rp4 pd4 pcode4 1k
rp3 pd3 pcode3 1k
rp2 pd2 pcode2 1k
rp1 pd1 pcode1 1k
rp0 pd0 pcode0 1k

* ------------------------------------------------------------------------------
* Device under test, Q feedback resistors 5% low
* ------------------------------------------------------------------------------
xdut vdd 0 vddlo ant cal lo0 lo90 lo180 lo270 clk iref calmode hold
+ gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0
+ ip in qp qn si sq ssum sdiff gopiq
* bench error: Q feedback resistance 5% low, 19 Rt across each Q path
xelp xdut.xrx.bqp qn 0 sky130_fd_pr__res_high_po_0p35 l=56.44
xeln xdut.xrx.bqn qp 0 sky130_fd_pr__res_high_po_0p35 l=56.44

csi    si    0 5f
csq    sq    0 5f
cssum  ssum  0 5f
csdiff sdiff 0 5f

* A 20 ps step limit and ngspice's own tolerances, as in the model's mixer
* run: looser settings moved Q/I by 1 to 2% between one-period windows.
.save v(ip) v(in) v(qp) v(qn)
* KLU solves the same equations as Sparse 1.3 (design notes, section 9.7).
.options interp klu
.tran 0.5n {tstop} 0 20p

.control
set num_threads=1
run
wrdata receiver_waves.txt v(ip) v(in) v(qp) v(qn)
.endc
.end

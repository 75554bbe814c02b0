* ==============================================================================
* gopiq_ota.spice  Low-noise fully differential two-stage Miller OTA
* ==============================================================================
.subckt gopiq_ota vdd vss inp inn outp outn vcm ibias

* Noise at 1 MHz, referred to the input (noise bench, ss_85C_1v62): about
* 3.7 nV/rtHz, half of it the pair and a quarter the NMOS cascodes. Every
* current into the fold and o1 nodes is carried by poly resistors where
* possible, because the kit's NMOS channel noise has 1.7 to 2 times the
* shot-noise power and its flicker noise is high.

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 4/0.5 PMOS unit at 5 uA, shared by every PMOS source. 40 uA into eight
* units: the I and Q tails follow this diode, and a 2-unit diode at 10 uA
* mismatched them by 4%, which moved Q/I by 0.4 degrees through the loop
* gain at 1 MHz.
xmbias ibias ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 mult=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS reference
xmbn1  nref  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn2  nref  nref  vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* PMOS cascode gate: replica of the cascode under 0.5 V of drop, so the top
* resistors see about 0.4 V and the cascodes at least 0.36 V (ss_85C_1v62)
* 99.4 um drawn as 4 series segments that fit the resistor row of the
* layout. Every segment has its own head, so each is shortened to keep the
* single resistor's 99.87 kohm at tt (963 ohm a head, 995 ohm/um).
xrbp1  vdd    rbp_1  vss  sky130_fd_pr__res_high_po_0p35 l=24.125
xrbp2  rbp_1  rbp_2  vss  sky130_fd_pr__res_high_po_0p35 l=24.125
xrbp3  rbp_2  rbp_3  vss  sky130_fd_pr__res_high_po_0p35 l=24.125
xrbp4  rbp_3  prep   vss  sky130_fd_pr__res_high_po_0p35 l=24.125
xmbp1  vbp   vbp   prep vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2  vbp   nref  vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* ------------------------------------------------------------------------------
* First stage, folded cascode with resistor sinks
* ------------------------------------------------------------------------------
* 800 uA tail, 0.22 V left for it at ss_n40C_1v62 (683 uA there)
xmtail tail  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=160 mult=160
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 640 fingers of 1/0.2, 128 um2 a side: the narrow PMOS has a low threshold,
* and 0.96 V of Vsg at ss_n40C_1v62 leaves the tail 0.1 V above its Vdsat.
* At 0.15 um the pair made 21% more noise power at the same gm,
* and its 2.2 kohm drain resistance (6.8 kohm now) in parallel with the
* 0.84 kohm fold sink took 28% of the cascodes' degeneration; with both the
* noise figure was over 10 dB hot at 1.62 V (design notes, section 9.9).
* At 375 uA, gm 4.8 mS and 1.86 nV/rtHz a side (ss_85C_1v62), flicker 14%
* of it. Wells tied to the tail.
xmin1  fp    inp   tail tail sky130_fd_pr__pfet_01v8 w=1 l=0.2 m=640 mult=640
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin2  fn    inn   tail tail sky130_fd_pr__pfet_01v8 w=1 l=0.2 m=640 mult=640
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold sinks, about 1 kohm (0.50 V at tt): no flicker noise
xrf1   fp    vss   vss  sky130_fd_pr__res_high_po_5p73 l=15.6
xrf2   fn    vss   vss  sky130_fd_pr__res_high_po_5p73 l=15.6

* NMOS cascodes, 200 um2, 147 uA at tt in weak inversion. Their gate noise
* reaches the input divided by gm(pair) times the fold resistance, about 3,
* so area and current are bought here; a larger cascode lowers the
* fold-node pole and costs phase margin. The gates are the first-stage
* common-mode control.
xmcn1  o1p   vbn   fp   vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=20 mult=20
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcn2  o1n   vbn   fn   vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=20 mult=20
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* top current from 2.8 kohm resistors behind PMOS cascodes (147 uA at tt,
* 97 uA at ss_n40C_1v62). The out-of-band tones' Miller current flows in
* this branch. With 10 Miller units on the former 100 uA (68 uA at
* ss_n40C_1v62) IM3 rose 4.3 dB/dB there and IIP3 fell to -5.3 dBm; with
* 150 uA and 9 units it reads +0.2 dBm (linearity bench).
xrt1   vdd   up    vss  sky130_fd_pr__res_high_po_1p41 l=11.0
xrt2   vdd   un    vss  sky130_fd_pr__res_high_po_1p41 l=11.0
xmcp1  o1p   vbp   up   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=24 mult=24
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp2  o1n   vbp   un   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=24 mult=24
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* First-stage common mode
* ------------------------------------------------------------------------------
* The o1 common mode (g1cm) is held at vr1, the gate voltage of one driver
* finger at the drivers' own density, by an integrator on the cascode gates.
* The cascode gates move the fold voltage and with it the resistor sink
* current, which absorbs the tail loss at ss_n40C_1v62 and the resistor
* spread. The drivers therefore keep their design current, and the noise of
* this loop is common mode.
* 149.8 um drawn as 6 segments for the resistor row, shortened for the
* extra heads (150.0 kohm at tt)
xrs1p1 o1p    rs1p_1 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1p2 rs1p_1 rs1p_2 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1p3 rs1p_2 rs1p_3 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1p4 rs1p_3 rs1p_4 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1p5 rs1p_4 rs1p_5 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1p6 rs1p_5 g1cm   vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1n1 o1n    rs1n_1 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1n2 rs1n_1 rs1n_2 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1n3 rs1n_2 rs1n_3 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1n4 rs1n_3 rs1n_4 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1n5 rs1n_4 rs1n_5 vss  sky130_fd_pr__res_high_po_0p35 l=24.16
xrs1n6 rs1n_5 g1cm   vss  sky130_fd_pr__res_high_po_0p35 l=24.16

* driver finger at 25 uA
xmrid  vr1   ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=5 mult=5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd   vr1   vr1   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

* 40 uA comparison at vbn, integrated on the cascode gates (about 2 pF).
* With 10 uA the loop was slow enough to cost the output common-mode loop
* its margin (37 deg at ss_n40C_1v62). Long devices and a PMOS diode of low
* Vsg keep xmsen saturated, which held g1cm 36 mV above vr1 before.
xmsen  cmd   g1cm  vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmref  vbn   vr1   vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpd   cmd   cmd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=6 mult=6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm   vbn   cmd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=6 mult=6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* drivers, 15 fingers at the density of xmrd: 375 uA, which leaves the CMFB
* sinks about 200 uA and the output common mode within 10 mV of vcm
xmdrp  outp  o1p   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=15 mult=15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
xmdrn  outn  o1n   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=15 mult=15
+ ad=0.44 as=0.44 pd=3.58 ps=3.58

* 565 uA sources, equal to driver plus sink at balance
xmsrp  outp  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=113 mult=113
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrn  outn  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=113 mult=113
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB sinks, 10 times the CMFB diode: 200 uA nominal, 1 mA at full steer
xmskp  outp  gcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=10 mult=10
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
xmskn  outn  gcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=10 mult=10
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 8.1 pF into the PMOS cascode sources, whose node is low in resistance and
* capacitance. The 0.2 um pair's higher drain resistance raised the loop
* crossover by 7% and took 4 deg of margin with 6.3 pF. Nine units instead
* of seven, with the top branch raised to carry their current, give 50.0 deg
* at ss_n40C_1v62 (stability bench).
* The fold nodes carry the pair and cascode capacitance (about 3 pF) and
* put a pole near the crossover. The 3 pF across the o1 nodes
* takes the loop gain down above 50 MHz, where the cascode compensation
* alone no longer sets it. Without it the margin at ss_85C_1v62 was
* under 10 deg.
xccp   outp  up    sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 m=9 mult=9
xccn   outn  un    sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 m=9 mult=9
xco1   o1p   o1n   sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* Outputs above vcm steer the tail into the sink diode, so the sinks pull both
* outputs down even with the input pair cut off. The sense device is four
* times the reference device, which keeps the sinks at a fifth of full steer.
* 39.2 um drawn as 2 segments for the resistor row, shortened for the
* extra heads (39.97 kohm at tt)
xrcp1  outp   rcp_1  vss  sky130_fd_pr__res_high_po_0p35 l=19.115
xrcp2  rcp_1  cms    vss  sky130_fd_pr__res_high_po_0p35 l=19.115
xrcn1  outn   rcn_1  vss  sky130_fd_pr__res_high_po_0p35 l=19.115
xrcn2  rcn_1  cms    vss  sky130_fd_pr__res_high_po_0p35 l=19.115
xcsp   outp  cms   sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcsn   outn  cms   sky130_fd_pr__cap_mim_m3_1 w=15 l=15

xmctl  ctail ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20 mult=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcse  cdump cms   ctail ctail sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=144 mult=144
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrf  gcm   vcm   ctail ctail sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=36 mult=36
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcdd  cdump cdump vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=4 mult=4
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
xmcdg  gcm   gcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

.ends gopiq_ota

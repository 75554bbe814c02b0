* ==============================================================================
* gopiq_gaintrim.spice  T feedback network with 6-bit shunt conductance bank
* ==============================================================================
.subckt gopiq_gaintrim vdd vss inp inn outp outn g5 g4 g3 g2 g1 g0
+ params: rscale=1

* Every resistor length is scaled so that the whole resistance, end
* resistance included, follows rscale; the second term puts back the ends.

* ------------------------------------------------------------------------------
* Series arms, 350 ohm at the input, 1.5 kohm at the output
* ------------------------------------------------------------------------------
xria inp  ma   vss sky130_fd_pr__res_high_po_5p73 l={4.895*rscale+1.285*(rscale-1)}
xroa ma   outn vss sky130_fd_pr__res_high_po_1p41 l={5.306*rscale+1.207*(rscale-1)}
xrib inn  mb   vss sky130_fd_pr__res_high_po_5p73 l={4.895*rscale+1.285*(rscale-1)}
xrob mb   outp vss sky130_fd_pr__res_high_po_1p41 l={5.306*rscale+1.207*(rscale-1)}

* ------------------------------------------------------------------------------
* Fixed shunt, 1154 ohm between the midpoints (Rt = 2760 ohm at code 0)
* ------------------------------------------------------------------------------
xrfa ma   mfix vss sky130_fd_pr__res_high_po_5p73 l={8.901*rscale+1.285*(rscale-1)}
xrfb mfix mb   vss sky130_fd_pr__res_high_po_5p73 l={8.901*rscale+1.285*(rscale-1)}

* ------------------------------------------------------------------------------
* Binary bank, 7.14 uS per LSB between the midpoints (7.5 ohm of Rt)
* ------------------------------------------------------------------------------
* Each branch is split around its switch, so the switch sits at vcm. The
* halves are 0.47% short to make room for the switch (20 ohm of 4.38 kohm
* at the MSB, scaled with the branch).
xr5a ma   n5a  vss sky130_fd_pr__res_high_po_1p41 l={8.247*rscale+1.207*(rscale-1)}
xr5b n5b  mb   vss sky130_fd_pr__res_high_po_1p41 l={8.247*rscale+1.207*(rscale-1)}
xs5  n5a  s5   n5b vss sky130_fd_pr__nfet_01v8 w=60 l=0.15
+ ad=17.4 as=17.4 pd=120.58 ps=120.58

xr4a ma   n4a  vss sky130_fd_pr__res_high_po_1p41 l={17.70*rscale+1.207*(rscale-1)}
xr4b n4b  mb   vss sky130_fd_pr__res_high_po_1p41 l={17.70*rscale+1.207*(rscale-1)}
xs4  n4a  s4   n4b vss sky130_fd_pr__nfet_01v8 w=30 l=0.15
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

xr3a ma   n3a  vss sky130_fd_pr__res_high_po_0p35 l={7.785*rscale+0.968*(rscale-1)}
xr3b n3b  mb   vss sky130_fd_pr__res_high_po_0p35 l={7.785*rscale+0.968*(rscale-1)}
xs3  n3a  s3   n3b vss sky130_fd_pr__nfet_01v8 w=15 l=0.15
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

xr2a ma   n2a  vss sky130_fd_pr__res_high_po_0p35 l={16.54*rscale+0.968*(rscale-1)}
xr2b n2b  mb   vss sky130_fd_pr__res_high_po_0p35 l={16.54*rscale+0.968*(rscale-1)}
xs2  n2a  s2   n2b vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
+ ad=2.175 as=2.175 pd=15.58 ps=15.58

xr1x ma   n1a  vss sky130_fd_pr__res_high_po_0p35 l={34.04*rscale+0.968*(rscale-1)}
xr1y n1b  mb   vss sky130_fd_pr__res_high_po_0p35 l={34.04*rscale+0.968*(rscale-1)}
xs1  n1a  s1   n1b vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15
+ ad=1.088 as=1.088 pd=8.08 ps=8.08

xr0a ma   n0a  vss sky130_fd_pr__res_high_po_0p35 l={69.06*rscale+0.968*(rscale-1)}
xr0b n0b  mb   vss sky130_fd_pr__res_high_po_0p35 l={69.06*rscale+0.968*(rscale-1)}
xs0  n0a  s0   n0b vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.15
+ ad=0.544 as=0.544 pd=4.33 ps=4.33

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* two inverters per bit keep the polarity: code bit high, switch on
xn5a b5  g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5a b5  g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5b s5  b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5b s5  b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4a b4  g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4a b4  g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4b s4  b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4b s4  b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3a b3  g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3a b3  g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3b s3  b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3b s3  b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2a b2  g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2a b2  g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2b s2  b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2b s2  b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1a b1  g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1a b1  g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1b s1  b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1b s1  b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn0a b0  g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0a b0  g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn0b s0  b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0b s0  b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_ma ma vss 15f
cw_mb mb vss 15f
cw_s5 s5 vss 5f
cw_s4 s4 vss 5f
cw_s3 s3 vss 5f
cw_s2 s2 vss 5f
cw_s1 s1 vss 5f
cw_s0 s0 vss 5f
.ends gopiq_gaintrim

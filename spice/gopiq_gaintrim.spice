* ==============================================================================
* gopiq_gaintrim.spice  T feedback network with 6-bit shunt conductance bank
* ==============================================================================
.subckt gopiq_gaintrim vdd vss inp inn outp outn g5 g4 g3 g2 g1 g0

* Rt runs from 2600 to 3400 ohm over the codes (-13% to +13% about 3000).
* The calibration model needs that much: with the mixer's skew-dependent
* gain, the rotation that the moving feedback pole adds, and the ff corner,
* a range of 2700 to 3300 ohm left the best gain code at 63.
* The arms and the fixed shunt are 5.73 um poly in parallel pairs, because
* the heads and bodies of 1.41 um output arms each mismatched by about 0.7%,
* and the T network passes 0.9 of the output arm's error to Rt.
* The output arm is drawn as two stages of two 25 um units, so that its row
* is no taller than the shunt's. Its resistance stays within 0.1% of the
* pair it replaces (rcon + rsheet l for each unit, tt, 27 C); in the
* simulation models its extra heads add 0.14%. The bank halves stay whole,
* because every extra head adds about 440 ohm to a 0.35 um half in the
* simulation models and would move the binary steps. Lengths are on the
* 5 nm drawing grid.

* ------------------------------------------------------------------------------
* Series arms, 350 ohm at the input, 1.5 kohm at the output
* ------------------------------------------------------------------------------
xria1 inp  ma   vss sky130_fd_pr__res_high_po_5p73 l=11.075
xria2 inp  ma   vss sky130_fd_pr__res_high_po_5p73 l=11.075
xroa1 ma   moa  vss sky130_fd_pr__res_high_po_5p73 l=25.23
xroa2 ma   moa  vss sky130_fd_pr__res_high_po_5p73 l=25.23
xroa3 moa  outn vss sky130_fd_pr__res_high_po_5p73 l=25.23
xroa4 moa  outn vss sky130_fd_pr__res_high_po_5p73 l=25.23
xrib1 inn  mb   vss sky130_fd_pr__res_high_po_5p73 l=11.075
xrib2 inn  mb   vss sky130_fd_pr__res_high_po_5p73 l=11.075
xrob1 mb   mob  vss sky130_fd_pr__res_high_po_5p73 l=25.23
xrob2 mb   mob  vss sky130_fd_pr__res_high_po_5p73 l=25.23
xrob3 mob  outp vss sky130_fd_pr__res_high_po_5p73 l=25.23
xrob4 mob  outp vss sky130_fd_pr__res_high_po_5p73 l=25.23

* ------------------------------------------------------------------------------
* Fixed shunt, 1400 ohm between the midpoints (Rt = 2600 ohm at code 0)
* ------------------------------------------------------------------------------
xrfa1 ma   mfix vss sky130_fd_pr__res_high_po_5p73 l=23.43
xrfa2 ma   mfix vss sky130_fd_pr__res_high_po_5p73 l=23.43
xrfb1 mfix mb   vss sky130_fd_pr__res_high_po_5p73 l=23.43
xrfb2 mfix mb   vss sky130_fd_pr__res_high_po_5p73 l=23.43

* ------------------------------------------------------------------------------
* Binary bank, 12.09 uS per LSB between the midpoints (12.7 ohm of Rt)
* ------------------------------------------------------------------------------
* Each branch is split around its switch, so the switch sits at vcm. The
* halves are 0.47% short to make room for the switch (12 ohm of 2.59 kohm
* at the MSB, scaled with the branch). The range comes from the bank and not
* from a longer input arm, because the arm and the fixed shunt also load the
* summing node, and a weaker load there cost 5 degrees of loop phase margin.
xr5a ma   n5a  vss sky130_fd_pr__res_high_po_1p41 l=4.37
xr5b n5b  mb   vss sky130_fd_pr__res_high_po_1p41 l=4.37
xs5  n5a  s5   n5b vss sky130_fd_pr__nfet_01v8 w=101.623 l=0.15
+ ad=29.4707 as=29.4707 pd=203.83 ps=203.83

xr4a ma   n4a  vss sky130_fd_pr__res_high_po_1p41 l=9.945
xr4b n4b  mb   vss sky130_fd_pr__res_high_po_1p41 l=9.945
xs4  n4a  s4   n4b vss sky130_fd_pr__nfet_01v8 w=50.811 l=0.15
+ ad=14.7352 as=14.7352 pd=102.2 ps=102.2

xr3a ma   n3a  vss sky130_fd_pr__res_high_po_0p35 l=4.195
xr3b n3b  mb   vss sky130_fd_pr__res_high_po_0p35 l=4.195
xs3  n3a  s3   n3b vss sky130_fd_pr__nfet_01v8 w=25.406 l=0.15
+ ad=7.3677 as=7.3677 pd=51.39 ps=51.39

xr2a ma   n2a  vss sky130_fd_pr__res_high_po_0p35 l=9.36
xr2b n2b  mb   vss sky130_fd_pr__res_high_po_0p35 l=9.36
xs2  n2a  s2   n2b vss sky130_fd_pr__nfet_01v8 w=12.703 l=0.15
+ ad=3.6839 as=3.6839 pd=25.99 ps=25.99

xr1x ma   n1a  vss sky130_fd_pr__res_high_po_0p35 l=19.685
xr1y n1b  mb   vss sky130_fd_pr__res_high_po_0p35 l=19.685
xs1  n1a  s1   n1b vss sky130_fd_pr__nfet_01v8 w=6.351 l=0.15
+ ad=1.8418 as=1.8418 pd=13.28 ps=13.28

xr0a ma   n0a  vss sky130_fd_pr__res_high_po_0p35 l=40.335
xr0b n0b  mb   vss sky130_fd_pr__res_high_po_0p35 l=40.335
xs0  n0a  s0   n0b vss sky130_fd_pr__nfet_01v8 w=3.176 l=0.15
+ ad=0.921 as=0.921 pd=6.93 ps=6.93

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

.ends gopiq_gaintrim

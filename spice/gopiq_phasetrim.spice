* ==============================================================================
* gopiq_phasetrim.spice  Two 6-bit R-2R ladders from I into the Q summing nodes
* ==============================================================================
.subckt gopiq_phasetrim vdd vss ip in qsp qsn p5 p4 p3 p2 p1 p0

* R = 26.33 kohm sets Rt/R = tan(6.5 deg), wide enough for the phase that
* the gain trim adds as it moves the Q feedback pole. Every element carries
* a MIM capacitor with R*C = 1.6 Rt*Cf, which at 1 MHz leads by about 10
* degrees and so offsets the lag that the I TIA's finite loop gain adds to its
* output; with R*C = Rt*Cf each phase code moved |Q/I| by 0.035 to 0.053%.
* The resistors are split into 12.265 um segments, two to an arm and four
* to a leg, so that each drawn row holds one unit between its dummies. An
* arm stays at 26.33 kohm, and a leg at two arms leaves its switch (about
* 340 ohm) uncompensated, a 0.6% error of each 2R; by hand that moves the
* MSB step by about 0.3 LSB, which no bench has measured.

* ------------------------------------------------------------------------------
* Ladder from ip, code bit high steers into qsp
* ------------------------------------------------------------------------------
* series arms
xras5a ip   as5  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xras5b as5  a4   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcas5 ip   a4   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras4a a4   as4  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xras4b as4  a3   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcas4 a4   a3   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras3a a3   as3  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xras3b as3  a2   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcas3 a3   a2   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras2a a2   as2  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xras2b as2  a1   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcas2 a2   a1   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras1a a1   as1  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xras1b as1  a0   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcas1 a1   a0   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2

* legs
xral5a ip    al5_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral5b al5_1 al5_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral5c al5_2 al5_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral5d al5_3 al5   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcal5 ip   al5  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah5 al5  ps5  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal5 al5  pb5  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral4a a4    al4_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral4b al4_1 al4_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral4c al4_2 al4_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral4d al4_3 al4   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcal4 a4   al4  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah4 al4  ps4  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal4 al4  pb4  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral3a a3    al3_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral3b al3_1 al3_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral3c al3_2 al3_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral3d al3_3 al3   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcal3 a3   al3  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah3 al3  ps3  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal3 al3  pb3  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral2a a2    al2_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral2b al2_1 al2_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral2c al2_2 al2_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral2d al2_3 al2   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcal2 a2   al2  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah2 al2  ps2  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal2 al2  pb2  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral1a a1    al1_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral1b al1_1 al1_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral1c al1_2 al1_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral1d al1_3 al1   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcal1 a1   al1  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah1 al1  ps1  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal1 al1  pb1  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral0a a0    al0_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral0b al0_1 al0_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral0c al0_2 al0_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xral0d al0_3 al0   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcal0 a0   al0  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah0 al0  ps0  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal0 al0  pb0  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* termination, switch always on to match the legs
xralta a0    alt_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xraltb alt_1 alt_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xraltc alt_2 alt_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xraltd alt_3 alt   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcalt a0   alt  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmat  alt  vdd  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ladder from in, code bit high steers into qsn
* ------------------------------------------------------------------------------
* series arms
xrbs5a in   bs5  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbs5b bs5  b4   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbs5 in   b4   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs4a b4   bs4  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbs4b bs4  b3   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbs4 b4   b3   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs3a b3   bs3  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbs3b bs3  b2   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbs3 b3   b2   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs2a b2   bs2  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbs2b bs2  b1   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbs2 b2   b1   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs1a b1   bs1  vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbs1b bs1  b0   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbs1 b1   b0   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2

* legs
xrbl5a in    bl5_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl5b bl5_1 bl5_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl5c bl5_2 bl5_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl5d bl5_3 bl5   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbl5 in   bl5  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh5 bl5  ps5  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl5 bl5  pb5  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl4a b4    bl4_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl4b bl4_1 bl4_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl4c bl4_2 bl4_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl4d bl4_3 bl4   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbl4 b4   bl4  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh4 bl4  ps4  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl4 bl4  pb4  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl3a b3    bl3_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl3b bl3_1 bl3_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl3c bl3_2 bl3_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl3d bl3_3 bl3   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbl3 b3   bl3  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh3 bl3  ps3  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl3 bl3  pb3  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl2a b2    bl2_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl2b bl2_1 bl2_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl2c bl2_2 bl2_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl2d bl2_3 bl2   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbl2 b2   bl2  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh2 bl2  ps2  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl2 bl2  pb2  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl1a b1    bl1_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl1b bl1_1 bl1_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl1c bl1_2 bl1_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl1d bl1_3 bl1   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbl1 b1   bl1  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh1 bl1  ps1  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl1 bl1  pb1  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl0a b0    bl0_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl0b bl0_1 bl0_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl0c bl0_2 bl0_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbl0d bl0_3 bl0   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcbl0 b0   bl0  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh0 bl0  ps0  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl0 bl0  pb0  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* termination, switch always on to match the legs
xrblta b0    blt_1 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbltb blt_1 blt_2 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbltc blt_2 blt_3 vss sky130_fd_pr__res_high_po_0p35 l=12.265
xrbltd blt_3 blt   vss sky130_fd_pr__res_high_po_0p35 l=12.265
xcblt b0   blt  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbt  blt  vdd  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
xn5a pb5 p5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5a pb5 p5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5b ps5 pb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5b ps5 pb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4a pb4 p4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4a pb4 p4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4b ps4 pb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4b ps4 pb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3a pb3 p3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3a pb3 p3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3b ps3 pb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3b ps3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2a pb2 p2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2a pb2 p2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2b ps2 pb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2b ps2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1a pb1 p1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1a pb1 p1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1b ps1 pb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1b ps1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn0a pb0 p0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0a pb0 p0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn0b ps0 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0b ps0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends gopiq_phasetrim

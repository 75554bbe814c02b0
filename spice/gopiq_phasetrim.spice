* ==============================================================================
* gopiq_phasetrim.spice  Two 6-bit R-2R ladders from I into the Q summing nodes
* ==============================================================================
.subckt gopiq_phasetrim vdd vss ip in qsp qsn p5 p4 p3 p2 p1 p0

* R = 26.33 kohm sets Rt/R = tan(6.5 deg), wide enough for the phase that
* the gain trim adds as it moves the Q feedback pole. Every element carries
* a MIM capacitor with R*C = 1.6 Rt*Cf, which at 1 MHz leads by about 10
* degrees and so offsets the lag that the I TIA's finite loop gain adds to its
* output; with R*C = Rt*Cf each phase code moved |Q/I| by 0.035 to 0.053%.
* Leg resistors are 340 ohm short for the switch in series.

* ------------------------------------------------------------------------------
* Ladder from ip, code bit high steers into qsp
* ------------------------------------------------------------------------------
* series arms
xras5 ip   a4   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcas5 ip   a4   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras4 a4   a3   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcas4 a4   a3   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras3 a3   a2   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcas3 a3   a2   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras2 a2   a1   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcas2 a2   a1   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xras1 a1   a0   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcas1 a1   a0   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2

* legs
xral5 ip   al5  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcal5 ip   al5  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah5 al5  ps5  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal5 al5  pb5  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral4 a4   al4  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcal4 a4   al4  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah4 al4  ps4  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal4 al4  pb4  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral3 a3   al3  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcal3 a3   al3  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah3 al3  ps3  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal3 al3  pb3  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral2 a2   al2  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcal2 a2   al2  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah2 al2  ps2  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal2 al2  pb2  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral1 a1   al1  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcal1 a1   al1  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah1 al1  ps1  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal1 al1  pb1  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xral0 a0   al0  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcal0 a0   al0  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmah0 al0  ps0  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal0 al0  pb0  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* termination, switch always on to match the legs
xralt a0   alt  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcalt a0   alt  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmat  alt  vdd  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Ladder from in, code bit high steers into qsn
* ------------------------------------------------------------------------------
* series arms
xrbs5 in   b4   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcbs5 in   b4   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs4 b4   b3   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcbs4 b4   b3   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs3 b3   b2   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcbs3 b3   b2   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs2 b2   b1   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcbs2 b2   b1   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2
xrbs1 b1   b0   vss sky130_fd_pr__res_high_po_0p35 l=25.496
xcbs1 b1   b0   sky130_fd_pr__cap_mim_m3_1 w=30.90 l=30.90 m=2 mult=2

* legs
xrbl5 in   bl5  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcbl5 in   bl5  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh5 bl5  ps5  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl5 bl5  pb5  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl4 b4   bl4  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcbl4 b4   bl4  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh4 bl4  ps4  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl4 bl4  pb4  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl3 b3   bl3  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcbl3 b3   bl3  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh3 bl3  ps3  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl3 bl3  pb3  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl2 b2   bl2  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcbl2 b2   bl2  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh2 bl2  ps2  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl2 bl2  pb2  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl1 b1   bl1  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcbl1 b1   bl1  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh1 bl1  ps1  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl1 bl1  pb1  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbl0 b0   bl0  vss sky130_fd_pr__res_high_po_0p35 l=51.617
xcbl0 b0   bl0  sky130_fd_pr__cap_mim_m3_1 w=30.97 l=30.97
xmbh0 bl0  ps0  qsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbl0 bl0  pb0  qsp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* termination, switch always on to match the legs
xrblt b0   blt  vss sky130_fd_pr__res_high_po_0p35 l=51.617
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

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_ip    ip    vss 30f
cw_in    in    vss 30f
cw_qsp   qsp   vss 30f
cw_qsn   qsn   vss 30f
cw_ps0   ps0   vss 5f
cw_pb0   pb0   vss 5f
cw_ps1   ps1   vss 5f
cw_pb1   pb1   vss 5f
cw_ps2   ps2   vss 5f
cw_pb2   pb2   vss 5f
cw_ps3   ps3   vss 5f
cw_pb3   pb3   vss 5f
cw_ps4   ps4   vss 5f
cw_pb4   pb4   vss 5f
cw_ps5   ps5   vss 5f
cw_pb5   pb5   vss 5f
.ends gopiq_phasetrim

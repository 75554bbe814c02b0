* ==============================================================================
* gopiq_ota.spice  Fully differential two-stage Miller OTA
* ==============================================================================
.subckt gopiq_ota vdd vss inp inn outp outn vcm ibias

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 4/0.5 PMOS unit at 5 uA, shared by every PMOS source
xmbias ibias ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS reference for the cascode bias sink
xmbn1  nref  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn2  nref  nref  vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* NMOS cascode gate: replica at the cascode density plus 0.4 V, which sets
* the fold nodes at 0.4 V at every corner
xmbc1  vbn   ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc2  vbn   vbn   nrep vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbc   nrep  vss   vss  sky130_fd_pr__res_high_po_0p35 l=79.4

* PMOS cascode gate: replica of the cascode below 0.25 V of drop, which
* leaves the top sources 0.25 V
xrbp   vdd   prep  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
xmbp1  vbp   vbp   prep vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2  vbp   nref  vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* ------------------------------------------------------------------------------
* First stage, folded cascode
* ------------------------------------------------------------------------------
* 400 uA tail at low density, 0.27 V left for it at ss, -40 C, 1.62 V
xmtail tail  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=80
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1/0.15 fingers: the narrow short PMOS has the lowest threshold in the kit,
* which the 0.45 V input common mode needs. Wells tied to the tail.
xmin1  fp    inp   tail tail sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=140
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin2  fn    inn   tail tail sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=140
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold sinks, 300 uA, gates from the first-stage common-mode sense
xmfs1  fp    g1cm  vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmfs2  fn    g1cm  vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* NMOS cascodes, 100 uA
xmcn1  o1p   vbn   fp   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcn2  o1n   vbn   fn   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascoded top sources, 100 uA
xmts1  up    ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmts2  un    ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp1  o1p   vbp   up   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp2  o1n   vbp   un   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage common mode: 150 kohm each, above the cascoded output resistance
xrs1p  o1p   g1cm  vss  sky130_fd_pr__res_high_po_0p35 l=149.8
xrs1n  o1n   g1cm  vss  sky130_fd_pr__res_high_po_0p35 l=149.8

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* drivers 1.4 times the fold sinks at the same gate voltage: 420 uA
xmdrp  outp  o1p   vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=7
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdrn  outn  o1n   vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=7
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* 565 uA sources, equal to driver plus sink at balance
xmsrp  outp  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=113
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrn  outn  ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=113
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB sinks, 10 times the CMFB diode: 200 uA nominal, 1 mA at full steer
xmskp  outp  gcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=10
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
xmskn  outn  gcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=10
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* compensation into the fold nodes
xccp   outp  fp    sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 m=3
xccn   outn  fn    sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 m=3

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* Outputs above vcm steer the tail into the sink diode, so the sinks pull both
* outputs down even with the input pair cut off. The sense device is four
* times the reference device, which keeps the sinks at a fifth of full steer.
xrcp   outp  cms   vss  sky130_fd_pr__res_high_po_0p35 l=39.2
xrcn   outn  cms   vss  sky130_fd_pr__res_high_po_0p35 l=39.2
xcsp   outp  cms   sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcsn   outn  cms   sky130_fd_pr__cap_mim_m3_1 w=15 l=15

xmctl  ctail ibias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcse  cdump cms   ctail ctail sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=144
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrf  gcm   vcm   ctail ctail sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=36
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcdd  cdump cdump vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 m=4
+ ad=0.36 as=0.36 pd=3.08 ps=3.08
xmcdg  gcm   gcm   vss  vss  sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
+ ad=0.36 as=0.36 pd=3.08 ps=3.08

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_tail  tail  vss 10f
cw_fp    fp    vss 10f
cw_fn    fn    vss 10f
cw_o1p   o1p   vss 10f
cw_o1n   o1n   vss 10f
cw_g1cm  g1cm  vss 5f
cw_outp  outp  vss 20f
cw_outn  outn  vss 20f
cw_cms   cms   vss 5f
cw_ctail ctail vss 5f
cw_gcm   gcm   vss 10f
cw_vbn   vbn   vss 5f
cw_vbp   vbp   vss 5f
cw_ibias ibias vss 20f
.ends gopiq_ota

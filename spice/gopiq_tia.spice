* ==============================================================================
* gopiq_tia.spice  Fully differential TIA with trimmed T feedback
* ==============================================================================
.subckt gopiq_tia vdd vss inp inn outp outn vcm ibias hold g5 g4 g3 g2 g1 g0

xota vdd vss inp inn outp outn vcm ibias gopiq_ota
xfb  vdd vss inp inn outp outn g5 g4 g3 g2 g1 g0 gopiq_gaintrim

* 21.2 pF, pole at 2.5 MHz with Rt = 3.0 kohm
xcfp inp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12 mult=12
xcfn inn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12 mult=12

* ------------------------------------------------------------------------------
* Input clamp
* ------------------------------------------------------------------------------
* 10/0.15, about 130 ohm: holds the inputs within 0.1 V of vcm with the
* outputs at either rail
xhnb holdb hold  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpb holdb hold  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhns holdg holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhps holdg holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhcp inp  holdg vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhcn inn  holdg vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_inp   inp   vss 20f
cw_inn   inn   vss 20f
cw_outp  outp  vss 20f
cw_outn  outn  vss 20f
cw_holdg holdg vss 5f
.ends gopiq_tia

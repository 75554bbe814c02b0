* ==============================================================================
* gopiq_tia.spice  Fully differential TIA with trimmed T feedback
* ==============================================================================
.subckt gopiq_tia vdd vss inp inn outp outn vcm ibias hold g5 g4 g3 g2 g1 g0
+ params: rscale=1

xota vdd vss inp inn outp outn vcm ibias gopiq_ota

* ------------------------------------------------------------------------------
* Feedback network and the bench's resistor error
* ------------------------------------------------------------------------------
* The drawn network has no parameter, so a bench error of rscale is put
* around it and scales Rt (3006 ohm at mid scale). A low error is a poly
* resistor across each path, Rt rscale / (1 - rscale). A high one is a pair
* in series with each output arm, (rscale - 1) 3006 / 1.771 ohm, because the
* T network passes 1 + Ra / Rs = 1.771 of the output arm to Rt. Over the
* gain codes a 5% error then reads 4.4 to 5.6% low or 4.9 to 5.1% high.
.if (rscale < 1)
xfb  vdd vss inp inn outp outn g5 g4 g3 g2 g1 g0 gopiq_gaintrim
xelp inp outn vss sky130_fd_pr__res_high_po_0p35 l={(3006*rscale/(1-rscale)-589.99)/1112.41}
xeln inn outp vss sky130_fd_pr__res_high_po_0p35 l={(3006*rscale/(1-rscale)-589.99)/1112.41}
.elseif (rscale > 1)
xfb  vdd vss inp inn fbp fbn g5 g4 g3 g2 g1 g0 gopiq_gaintrim
xehp1 outp fbp vss sky130_fd_pr__res_high_po_5p73 l={(2*1697*(rscale-1)-68.05)/56.46}
xehp2 outp fbp vss sky130_fd_pr__res_high_po_5p73 l={(2*1697*(rscale-1)-68.05)/56.46}
xehn1 outn fbn vss sky130_fd_pr__res_high_po_5p73 l={(2*1697*(rscale-1)-68.05)/56.46}
xehn2 outn fbn vss sky130_fd_pr__res_high_po_5p73 l={(2*1697*(rscale-1)-68.05)/56.46}
.else
xfb  vdd vss inp inn outp outn g5 g4 g3 g2 g1 g0 gopiq_gaintrim
.endif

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

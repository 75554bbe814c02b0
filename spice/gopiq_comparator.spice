* ==============================================================================
* gopiq_comparator.spice  Offset-storage preamp, StrongARM latch and SR latch
* ==============================================================================
.subckt gopiq_comparator vdd vss inp inn vbn vref store evalb out

* ------------------------------------------------------------------------------
* Preamp, first stage
* ------------------------------------------------------------------------------
* 30 uA tail; 8/0.5 NMOS pair near weak inversion for gm
xmt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1a a1 inp t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b b1 inn t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 30 kOhm loads, gain about 6 at tt, 0.37 V drop leaves the next tail its headroom
xr1a vdd a1 vss sky130_fd_pr__res_high_po_0p35 l=26.4
xr1b vdd b1 vss sky130_fd_pr__res_high_po_0p35 l=26.4

* ------------------------------------------------------------------------------
* Preamp, second stage
* ------------------------------------------------------------------------------
xmt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2a a2 a1 t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b b2 b1 t2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2a vdd a2 vss sky130_fd_pr__res_high_po_0p35 l=26.4
xr2b vdd b2 vss sky130_fd_pr__res_high_po_0p35 l=26.4

* ------------------------------------------------------------------------------
* Output offset storage
* ------------------------------------------------------------------------------
* 150 fF, 25 times the latch input, so 0.96 of the swing reaches the latch;
* the latch side sits at vref (0.45 V) while store is high
xcca la a2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xccb lb b2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xmca la store vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcb lb store vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* StrongARM latch, PMOS input
* ------------------------------------------------------------------------------
xmlt tl evalb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.3 pair; its offset is divided by the preamp gain of 35
xmla xa la tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb xb lb tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa sa sb xa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb sb sa xb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna sa sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb sb sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmra sa evalb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrb sb evalb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrxa xa evalb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrxb xb evalb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Latch output inverters
* ------------------------------------------------------------------------------
xmia sab sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmja sab sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmib sbb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmjb sbb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* SR latch, NAND
* ------------------------------------------------------------------------------
* sb high sets out, sa high clears it; both low holds through the reset
xmqp1 out  sbb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp2 out  outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn1 out  sbb  nq  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn2 nq   outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp1 outb sab  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp2 outb out  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1 outb sab  nr  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2 nr   out  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads, removed when drawn
* ------------------------------------------------------------------------------
cw_t1   t1   vss 3f
cw_a1   a1   vss 5f
cw_b1   b1   vss 5f
cw_t2   t2   vss 3f
cw_a2   a2   vss 5f
cw_b2   b2   vss 5f
cw_la   la   vss 3f
cw_lb   lb   vss 3f
cw_tl   tl   vss 2f
cw_xa   xa   vss 2f
cw_xb   xb   vss 2f
cw_sa   sa   vss 2f
cw_sb   sb   vss 2f
cw_sab  sab  vss 2f
cw_sbb  sbb  vss 2f
cw_outb outb vss 2f
cw_out  out  vss 5f
.ends gopiq_comparator

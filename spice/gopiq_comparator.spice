* ==============================================================================
* gopiq_comparator.spice  Offset-storage preamp, StrongARM latch and SR latch
* ==============================================================================
.subckt gopiq_comparator vdd vss inp inn vbn vref store evalb out

* ------------------------------------------------------------------------------
* Preamp, first stage
* ------------------------------------------------------------------------------
* 30 uA tail; 8/0.5 NMOS pair near weak inversion for gm. Each side is two
* 4/0.5 units, drawn as a common-centroid quad, so each unit draws its own
* mismatch here too.
xmt1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1a1 a1 inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a2 a1 inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1 b1 inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2 b1 inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 30 kOhm loads, gain about 6 at tt, 0.37 V drop leaves the next tail its headroom
xr1a vdd a1 vss sky130_fd_pr__res_high_po_0p35 l=26.4
xr1b vdd b1 vss sky130_fd_pr__res_high_po_0p35 l=26.4

* ------------------------------------------------------------------------------
* Preamp, second stage
* ------------------------------------------------------------------------------
xmt2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 m=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* same quad as the first stage
xm2a1 a2 a1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a2 a2 a1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b1 b2 b1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b2 b2 b1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* 4/0.3 pair in two 2/0.3 units a side, a common-centroid quad; its offset
* is divided by the preamp gain of 35
xmla1 xa la tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla2 xa la tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb1 xb lb tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb2 xb lb tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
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

.ends gopiq_comparator

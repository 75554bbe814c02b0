* ==============================================================================
* gopiq_sampler.spice  Bottom-plate sampler with charge-sharing sum
* ==============================================================================
.subckt gopiq_sampler vdd vss p1 p2 n1 n2 bp bn vref track share storeb

* ------------------------------------------------------------------------------
* Anti-alias resistors
* ------------------------------------------------------------------------------
* 14.2 kohm at tt (12.1 to 16.3 over the corners): with the track switch
* and the cap a pole of 2.8 to 4.0 ns, which cuts LO ripple at 433 MHz by
* 8 to 11 and still leaves 14 time constants of track
xrap1 p1 ap1 vss sky130_fd_pr__res_high_po_0p35 l=13.3
xrap2 p2 ap2 vss sky130_fd_pr__res_high_po_0p35 l=13.3
xran1 n1 an1 vss sky130_fd_pr__res_high_po_0p35 l=13.3
xran2 n2 an2 vss sky130_fd_pr__res_high_po_0p35 l=13.3

* ------------------------------------------------------------------------------
* Track switches
* ------------------------------------------------------------------------------
* 1/0.15, 0.8 to 2.6 kohm over the corners, small against the resistor ahead
xmtp1 ap1 track tp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 ap2 track tp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 an1 track tn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn2 an2 track tn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
* 9.8 x 9.8 um, 200 fF. The metal4 top plate (c1) is the floating bp or bn,
* so the metal3 bottom plate (c2) with its substrate capacitance is driven.
xcp1 bp tp1 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcp2 bp tp2 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcn1 bn tn1 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
xcn2 bn tn2 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* ------------------------------------------------------------------------------
* Share switches
* ------------------------------------------------------------------------------
* star to one node, so every plate sees the same switch
xmsp1 tp1 share mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsp2 tp2 share mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn1 tn1 share mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsn2 tn2 share mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Bottom-plate reset
* ------------------------------------------------------------------------------
* Opening these is the sampling instant. PMOS alone, because the reference
* sits about 0.2 V under vdd, where an NMOS gate has no drive. 2/0.15 is
* 3.3 kohm at ss, -40 C, 1.62 V, so the reset time constant is about 1.5 ns.
xmqp bp storeb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn bn storeb vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gopiq_sampler

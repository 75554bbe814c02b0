* ==============================================================================
* gopiq_sampler.spice  Bottom-plate sampler with charge-sharing sum
* ==============================================================================
.subckt gopiq_sampler vdd vss p1 p2 n1 n2 bp bn vref track share store storeb

* ------------------------------------------------------------------------------
* Track switches
* ------------------------------------------------------------------------------
* 1/0.15, 0.4 ns with the cap, same lag in every channel
xmtp1 p1 track tp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 p2 track tp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 n1 track tn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn2 n2 track tn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
* 9.8 x 9.8 um, 200 fF; the m3 plate (c1) faces the driven side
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
* opening these is the sampling instant; transmission gates, because the
* reference sits near 0.9 V
xmrp bp store  vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrn bn store  vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqp bp storeb vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmqn bn storeb vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Estimated wire loads, removed when drawn
* ------------------------------------------------------------------------------
cw_tp1 tp1 vss 3f
cw_tp2 tp2 vss 3f
cw_tn1 tn1 vss 3f
cw_tn2 tn2 vss 3f
cw_mid mid vss 3f
cw_bp  bp  vss 5f
cw_bn  bn  vss 5f
.ends gopiq_sampler

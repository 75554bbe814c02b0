* ==============================================================================
* gopiq_clockgen.spice  Non-overlapping comparator phases from the 8 MHz clock
* ==============================================================================
.subckt gopiq_clockgen vdd vss clk store storeb track share evalb

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
xmbp1 clkb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn1 clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp2 c    clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 c    clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Delay chain
* ------------------------------------------------------------------------------
* 0.42/1 and 0.84/1 stages, about 0.5 ns each at tt
xmdp1 d1 c  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn1 d1 c  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp5 d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn5 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp6 d6 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn6 d6 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp7 d7 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn7 d7 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp8 d8 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xmdn8 d8 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Store phase, AND of c and d6
* ------------------------------------------------------------------------------
* falls with clk, so its falling edge is the sampling instant
* storeb also drives the PMOS halves of the bottom-plate gates
xmsp1 storeb c  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp2 storeb d6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn1 storeb c  ns  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 ns     d6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp3 store storeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn3 store storeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Track phase, AND of d4 and d6
* ------------------------------------------------------------------------------
xmtp1 trackb d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 trackb d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 trackb d4 nt  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn2 nt     d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp3 track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn3 track trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Share phase, NOR of c and d8
* ------------------------------------------------------------------------------
xmxp1 nx     c  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxp2 shareb d8 nx  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxn1 shareb c  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxn2 shareb d8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxp3 sharem shareb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxn3 sharem shareb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmxp4 share sharem vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxn4 share sharem vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Latch clock, low while the latches evaluate
* ------------------------------------------------------------------------------
xmep evalb c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen evalb c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gopiq_clockgen

* ==============================================================================
* gopiq_signdet.spice  Sign detector for I, Q, (I+Q)/2 and (I-Q)/2
* ==============================================================================
.subckt gopiq_signdet vdd vss clk ibias ip in qp qn si sq ssum sdiff

* ------------------------------------------------------------------------------
* Bias and references
* ------------------------------------------------------------------------------
* 10 uA leaves through ibias into the PMOS diode
xmbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbd ibias vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* NMOS diode for the preamp tails
xmbp vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Bottom-plate and preamp input reference, 0.16 to 0.23 V under vdd over the
* corners: the PMOS reset switches keep 0.4 V of overdrive at 1.62 V and
* -40 C, and the NMOS pairs 0.57 V of tail headroom. The cap goes to vdd, so
* vrefa follows supply steps.
xmra vrefa vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xrra vdd vrefa vss sky130_fd_pr__res_high_po_0p35 l=17.75
xcra vrefa vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* latch input reference, 10 uA into 50 kOhm; kept apart from vrefa so that
* latch kick-back stays off the preamp inputs
xmrl vrefl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrl vrefl vss vss sky130_fd_pr__res_high_po_0p35 l=44.4
xcrl vrefl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
* the falling edge of store is the sampling instant
xclk vdd vss clk store storeb track share evalb gopiq_clockgen

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
* every TIA output drives four caps, one channel pair each
xsami vdd vss ip ip in in ibp ibn vrefa track share storeb gopiq_sampler
xsamq vdd vss qp qp qn qn qbp qbn vrefa track share storeb gopiq_sampler
xsams vdd vss ip qp in qn sbp sbn vrefa track share storeb gopiq_sampler
xsamd vdd vss ip qn in qp dbp dbn vrefa track share storeb gopiq_sampler

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* the sampled plates move against their inputs, so the n-side plate feeds inp
xcmpi vdd vss ibn ibp vbn vrefl store evalb si    gopiq_comparator
xcmpq vdd vss qbn qbp vbn vrefl store evalb sq    gopiq_comparator
xcmps vdd vss sbn sbp vbn vrefl store evalb ssum  gopiq_comparator
xcmpd vdd vss dbn dbp vbn vrefl store evalb sdiff gopiq_comparator

.ends gopiq_signdet

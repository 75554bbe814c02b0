gopiq model block run: comparator preamp noise in the store phase
* ==============================================================================
* model_preamp.sp  Output noise and gain of the comparator preamp
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/gopiq_comparator.spice

vdd vdd 0 {vdd}
iib ibias 0 10u

* ------------------------------------------------------------------------------
* Bias and input reference, as in gopiq_signdet
* ------------------------------------------------------------------------------
xmbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmra vrefa vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xrra vdd vrefa 0 sky130_fd_pr__res_high_po_0p35 l=17.75
xmrl vrefl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrl vrefl 0 0 sky130_fd_pr__res_high_po_0p35 l=44.4

* ------------------------------------------------------------------------------
* Preamp in the store phase, latch held in reset
* ------------------------------------------------------------------------------
* The sampled plates sit at vrefa; the noise source drives them apart.
vin inp vrefa dc 0 ac 0.5
ein inn vrefa inp vrefa -1
vstore store 0 {vdd}
vevalb evalb 0 {vdd}
xcmp vdd 0 inp inn vbn vrefl store evalb out gopiq_comparator

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let gain = mag(v(xcmp.a2) - v(xcmp.b2))
echo "preamp gain $&gain"
* From 1 kHz, so the flicker noise that offset storage removes is counted
* too; from 1 MHz the output noise is about 11% lower at tt.
noise v(xcmp.a2,xcmp.b2) vin dec 20 1k 20g
setplot noise2
echo "preamp onoise_total $&onoise_total"
rusage time
.endc
.end

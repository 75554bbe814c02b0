* ==============================================================================
* gopiq_bias.spice  Bias mirrors and ratiometric common-mode reference
* ==============================================================================
.subckt gopiq_bias vdd vss iref vcm ibi ibq ibc

* ------------------------------------------------------------------------------
* Current mirrors
* ------------------------------------------------------------------------------
* 4/2 units, long channel for output resistance at 10 uA
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* TIA biases, 40 uA each, four units for I/Q matching
xmbi  ibi  iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbq  ibq  iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc  ibc  iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
* 5 of 18 equal units gives 0.2778 vdd; 2.5 kohm units, 40 uA, 9 kohm source
xrt1  vdd  t1  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt2  t1   t2  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt3  t2   t3  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt4  t3   t4  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt5  t4   t5  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt6  t5   t6  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt7  t6   t7  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt8  t7   t8  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt9  t8   t9  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt10 t9   t10 vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt11 t10  t11 vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt12 t11  t12 vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrt13 t12  vcm vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrb1  vcm  b1  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrb2  b1   b2  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrb3  b2   b3  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrb4  b3   b4  vss sky130_fd_pr__res_high_po_1p41 l=9.65
xrb5  b4   vss vss sky130_fd_pr__res_high_po_1p41 l=9.65

* The hold clamps dump the mixer channel charge into vcm at power-up, so the
* reference is decoupled with about 7 pF to keep the dip short.
xcvcm vcm  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mult=4

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_iref iref vss 10f
cw_vcm  vcm  vss 20f
cw_ibi  ibi  vss 20f
cw_ibq  ibq  vss 20f
cw_ibc  ibc  vss 20f
.ends gopiq_bias

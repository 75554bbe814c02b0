* ==============================================================================
* gopiq_tswitch.spice  Series-shunt-series NMOS T-switch for a 50 ohm port
* ==============================================================================
.subckt gopiq_tswitch vdd vss pad com on

* ------------------------------------------------------------------------------
* Series devices
* ------------------------------------------------------------------------------
* 24 x 10/0.15 each, 6.3 ohm for the pair at tt against 8
xmsa pad on mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=24 mult=24
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsb mid on com vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=24 mult=24
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Shunt device
* ------------------------------------------------------------------------------
* 2 x 10/0.15, about 75 ohm from the middle node to ground when off,
* which gives 60 dB of isolation
xmsh mid on_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Shunt gate inverter
* ------------------------------------------------------------------------------
xmip on_b on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin on_b on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads, removed when drawn
* ------------------------------------------------------------------------------
cw_pad  pad  vss 20f
cw_mid  mid  vss 10f
cw_com  com  vss 20f
cw_on   on   vss 10f
cw_on_b on_b vss 5f
.ends gopiq_tswitch

* ==============================================================================
* gopiq_mixer.spice  Four-path passive mixer with LO buffers
* ==============================================================================
.subckt gopiq_mixer vdd vss vddlo rfin lo0 lo90 lo180 lo270 bip bin bqp bqn

* ------------------------------------------------------------------------------
* Coupling capacitor
* ------------------------------------------------------------------------------
* 26 x 30/30 um MIM, 47 pF (42 pF at the low cap corner), 8 ohm at 434 MHz.
* The mixer side sits at the TIA common mode, both ports at 0 V.
xcac rfin sw sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26 mult=26

* ------------------------------------------------------------------------------
* Mixer switches
* ------------------------------------------------------------------------------
* 12 x 10/0.15 each, 10.4 ohm at a 0.5 V channel at tt against 12
xsw0   sw g0   bip vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw180 sw g180 bin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw90  sw g90  bqp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw270 sw g270 bqn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Baseband capacitors
* ------------------------------------------------------------------------------
* 6 x 30/30 um MIM, 11 pF per output. The OTA cannot hold its inputs at
* 433 MHz, so without them the LO kick through each switch overlap (about
* 40 fF from a 1.8 V swing) and the RF current left 140 mV p-p of LO ripple
* on the TIA inputs and 170 mV p-p on the outputs. With 4 Rtot they make a
* pole near 55 MHz, far above the IF and below the LO.
xcbip bip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
xcbin bin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
xcbqp bqp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
xcbqn bqn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6

* ------------------------------------------------------------------------------
* LO buffers on vddlo
* ------------------------------------------------------------------------------
* Two inverters per phase keep the polarity. P/N of 3 then 1.9 balances the
* two edges through the chain, so the 25% duty is kept. The last stage drives
* about 150 fF of switch gate.
xb0na   d0   lo0   vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0pa   d0   lo0   vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xb0nb   g0   d0    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0pb   g0   d0    vddlo vddlo sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 mult=3
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

xb90na  d90  lo90  vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xb90pa  d90  lo90  vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xb90nb  g90  d90   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xb90pb  g90  d90   vddlo vddlo sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 mult=3
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

xb180na d180 lo180 vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xb180pa d180 lo180 vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xb180nb g180 d180  vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xb180pb g180 d180  vddlo vddlo sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 mult=3
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

xb270na d270 lo270 vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xb270pa d270 lo270 vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xb270nb g270 d270  vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xb270pb g270 d270  vddlo vddlo sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 mult=3
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Estimated wire loads, removed when drawn
* ------------------------------------------------------------------------------
cw_rfin  rfin  vss 20f
cw_sw    sw    vss 40f
cw_lo0   lo0   vss 10f
cw_lo90  lo90  vss 10f
cw_lo180 lo180 vss 10f
cw_lo270 lo270 vss 10f
cw_d0    d0    vss 5f
cw_d90   d90   vss 5f
cw_d180  d180  vss 5f
cw_d270  d270  vss 5f
cw_g0    g0    vss 15f
cw_g90   g90   vss 15f
cw_g180  g180  vss 15f
cw_g270  g270  vss 15f
cw_bip   bip   vss 10f
cw_bin   bin   vss 10f
cw_bqp   bqp   vss 10f
cw_bqn   bqn   vss 10f
.ends gopiq_mixer

* Magic's merged netlist of a two-device cell, written in Magic's form
.subckt flat vss inn vdd inp out
X0 vdd inp out vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15 M=640
X1 out a_12_34# vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 out inn sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2 M=7
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=82.09 ps=634.02 w=4 l=0.5 M=24
X4 vdd vdd sky130_fd_pr__cap_mim_m3_1 l=21.2 w=21.2
C0 out vss 12.5f
C1 inp a_12_34# 0.8f
.ends

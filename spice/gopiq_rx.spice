* ==============================================================================
* gopiq_rx.spice  Receive path, port select to TIA outputs
* ==============================================================================
.subckt gopiq_rx vdd vss vddlo ant cal lo0 lo90 lo180 lo270 calmode hold
+ g5 g4 g3 g2 g1 g0 p5 p4 p3 p2 p1 p0 ip in qp qn vcm ibi ibq

* port select
xsant vdd vss ant rfin calmode_b gopiq_tswitch
xscal vdd vss cal rfin calmode   gopiq_tswitch
* mode inverter, drives two switch gates only
xmselp calmode_b calmode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmseln calmode_b calmode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* mixer
xmix vdd vss vddlo rfin lo0 lo90 lo180 lo270 bip bin bqp bqn gopiq_mixer

* TIAs
* I path carries the same feedback network with its code tied to mid scale
xtiai vdd vss bip bin ip in vcm ibi hold vdd vss vss vss vss vss gopiq_tia
xtiaq vdd vss bqp bqn qp qn vcm ibq hold g5 g4 g3 g2 g1 g0 gopiq_tia

* phase trim, I outputs into the Q summing nodes
xptrim vdd vss ip in bqp bqn p5 p4 p3 p2 p1 p0 gopiq_phasetrim

* estimated wire loads, removed when drawn
cw_rfin      rfin      vss 40f
cw_calmode_b calmode_b vss 5f
cw_bip       bip       vss 30f
cw_bin       bin       vss 30f
cw_bqp       bqp       vss 30f
cw_bqn       bqn       vss 30f
cw_ip        ip        vss 40f
cw_in        in        vss 40f
cw_qp        qp        vss 40f
cw_qn        qn        vss 40f
.ends gopiq_rx

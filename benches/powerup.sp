gopiq powerup: TIA pair settling after a supply ramp
* ==============================================================================
* powerup.sp  TIA pair settling after the supply ramp
* ==============================================================================
.include $ROOT/spice/gopiq_tia.spice

* ramp time, initial outputs at the supply, hold asserted, LO running
.param tramp=10u preset=0 holdon=1 lorun=0 rlo=100

vdd vdd 0 pwl(0 {preset*vdd} {tramp} {vdd})
vss vss 0 0
iref vdd iref pwl(0 {preset*10u} {tramp} 10u)

* ------------------------------------------------------------------------------
* Receive path
* ------------------------------------------------------------------------------
xbias  vdd vss iref vcm ibi ibq ibc gopiq_bias
xscal  vdd vss port rfin vdd gopiq_tswitch
rport  port 0 50
xmix   vdd vss vdd rfin lo0 lo90 lo180 lo270 bip bin bqp bqn gopiq_mixer
xtiai  vdd vss bip bin ip in vcm ibi hold vdd vss vss vss vss vss gopiq_tia
xtiaq  vdd vss bqp bqn qp qn vcm ibq hold vdd vss vss vss vss vss gopiq_tia
* bench error: Q feedback resistance 5% low, 19 Rt across each Q path
xelp bqp qn vss sky130_fd_pr__res_high_po_0p35 l=56.44
xeln bqn qp vss sky130_fd_pr__res_high_po_0p35 l=56.44
xptrim vdd vss ip in bqp bqn vdd vss vss vss vss vss gopiq_phasetrim

* sign detector load, 4 x 200 fF per output
xlip ip vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 m=4
xlin in vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 m=4
xlqp qp vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 m=4
xlqn qn vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 m=4

* receive-path wire loads
cwbip bip vss 30f
cwbin bin vss 30f
cwbqp bqp vss 30f
cwbqn bqn vss 30f
cwip  ip  vss 40f
cwin  in  vss 40f
cwqp  qp  vss 40f
cwqn  qn  vss 40f

* ------------------------------------------------------------------------------
* LO phases, 25% duty, held low unless lorun
* ------------------------------------------------------------------------------
* Smooth 40 ps edges instead of PULSE breakpoints, which tripled the time
* points. The LO driver swings with the ramping supply, as an on-chip LO would.
.param flo = 432.92e6
.param tlo = {1/flo}
.param klo = 26
.func lophase(td) {0.5*(1 + tanh(klo*(cos(2*pi*flo*(time - td)) - cos(pi/4))))}
blo0   lod0   0 v=lorun*v(vdd)*lophase(0)
blo90  lod90  0 v=lorun*v(vdd)*lophase(tlo/4)
blo180 lod180 0 v=lorun*v(vdd)*lophase(tlo/2)
blo270 lod270 0 v=lorun*v(vdd)*lophase(3*tlo/4)
rlo0   lod0   lo0   {rlo}
rlo90  lod90  lo90  {rlo}
rlo180 lod180 lo180 {rlo}
rlo270 lod270 lo270 {rlo}

* ------------------------------------------------------------------------------
* Hold, asserted until 2 us after the ramp, 2 ns edge, 1 kohm source
* ------------------------------------------------------------------------------
vhold holdd 0 pwl(0 {holdon*preset*vdd} {tramp} {holdon*vdd} {tramp+2u} {holdon*vdd}
+ {tramp+2u+2n} 0)
rhold holdd hold 1k

* ------------------------------------------------------------------------------
* Outputs preset to the supply
* ------------------------------------------------------------------------------
* 20 ohm to vdd during the operating point only, gone 1 ns later
bpip vdd ip i = {preset}*0.05*(v(vdd)-v(ip))*(time < 1n ? 1 : 0)
bpin vdd in i = {preset}*0.05*(v(vdd)-v(in))*(time < 1n ? 1 : 0)
bpqp vdd qp i = {preset}*0.05*(v(vdd)-v(qp))*(time < 1n ? 1 : 0)
bpqn vdd qn i = {preset}*0.05*(v(vdd)-v(qn))*(time < 1n ? 1 : 0)

* KLU: the same equations as Sparse 1.3 (design notes, section 9.7)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd ip in qp qn vcm

* 10 us ramp, LO held low
tran 5n 18u
wrdata powerup_ramp10.txt v(vdd) v(ip) v(in) v(qp) v(qn) v(vcm)

* 100 us ramp, LO held low
alterparam tramp=100u
reset
tran 20n 108u
wrdata powerup_ramp100.txt v(vdd) v(ip) v(in) v(qp) v(qn) v(vcm)

* outputs start at the supply with hold never asserted, so that the CMFB
* alone must pull them down
alterparam tramp=1n
alterparam preset=1
alterparam holdon=0
reset
tran 5n 8u
wrdata powerup_preset.txt v(vdd) v(ip) v(in) v(qp) v(qn) v(vcm)

* 1 us ramp, LO running from the start, 50 ohm LO source
* This case judges the operating point, not the mixing, so it runs with looser
* tolerances than the rest. In a mixing comparison they moved the IF amplitude
* by up to 10%, which does not matter for settling. At these tolerances the
* time step grows past the LO edges, so it is capped at 72 ps (32 points per
* LO period); 144 ps left 2.5 mV of jitter on the period-averaged outputs.
alterparam tramp=1u
alterparam preset=0
alterparam holdon=1
alterparam lorun=1
alterparam rlo=50
reset
option reltol=2e-3 trtol=15 bypass=1
tran 2n 4.5u 0 72p
wrdata powerup_lorun.txt v(vdd) v(ip) v(in) v(qp) v(qn) v(vcm)
rusage time

.endc
.end

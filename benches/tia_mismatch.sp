gopiq TIA mismatch: Q/I at 1.01 MHz and trim headroom at mid-scale codes
* ==============================================================================
* tia_mismatch.sp  Q/I error of the TIA pair and the trims left to correct it
* ==============================================================================
* One mismatch sample a run. The bench errors are in the deck: the Q
* feedback resistance 5% low, and the Q input current leads
* by 3 degrees, which is what lo90 and lo270 delayed by 19.25 ps give a tone
* above the LO. Each input sees the mixer's baseband capacitors and its
* averaged source, 4 (Rs + Ron,t + Ron,m), with the switch figures of tt.
* The mixer's own phase error is not in this deck.
.include $ROOT/spice/gopiq_tia.spice

.param skew_deg = 3
.param rsource  = 266
.csparam skew_deg = {skew_deg}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u

* ------------------------------------------------------------------------------
* TIA pair with the phase ladder
* ------------------------------------------------------------------------------
xbias vdd vss iref vcm ibi ibq ibc gopiq_bias
xtiai vdd vss bip bin ip in vcm ibi hold vdd vss vss vss vss vss gopiq_tia
xtiaq vdd vss bqp bqn qp qn vcm ibq hold g5 g4 g3 g2 g1 g0 gopiq_tia
* bench error: Q feedback resistance 5% low, 19 Rt across each Q path
xelp bqp qn vss sky130_fd_pr__res_high_po_0p35 l=56.44
xeln bqn qp vss sky130_fd_pr__res_high_po_0p35 l=56.44
xptrim vdd vss ip in bqp bqn p5 p4 p3 p2 p1 p0 gopiq_phasetrim
xmbc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* sign detector load, 4 x 200 fF per output
xlip ip vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlin in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqp qp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqn qn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4

* mixer baseband capacitors
xcbip bip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbin bin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbqp bqp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbqn bqn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* ------------------------------------------------------------------------------
* Input drive
* ------------------------------------------------------------------------------
* I and Q are driven in separate runs and put back together by superposition
vsip srcip 0 dc {0.278*vdd} ac 0.5
vsin srcin 0 dc {0.278*vdd} ac 0.5 180
vsqp srcqp 0 dc {0.278*vdd} ac 0.5
vsqn srcqn 0 dc {0.278*vdd} ac 0.5 180
rsip srcip bip {rsource}
rsin srcin bin {rsource}
rsqp srcqp bqp {rsource}
rsqn srcqn bqn {rsource}

* ------------------------------------------------------------------------------
* Codes and hold, through 1 kohm
* ------------------------------------------------------------------------------
vhold holdd 0 dc 0
rhold holdd hold 1k
vg5 g5d 0 dc 0
vg4 g4d 0 dc 0
vg3 g3d 0 dc 0
vg2 g2d 0 dc 0
vg1 g1d 0 dc 0
vg0 g0d 0 dc 0
rg5 g5d g5 1k
rg4 g4d g4 1k
rg3 g3d g3 1k
rg2 g2d g2 1k
rg1 g1d g1 1k
rg0 g0d g0 1k
vp5 p5d 0 dc 0
vp4 p4d 0 dc 0
vp3 p3d 0 dc 0
vp2 p2d 0 dc 0
vp1 p1d 0 dc 0
vp0 p0d 0 dc 0
rp5 p5d p5 1k
rp4 p4d p4 1k
rp3 p3d p3 1k
rp2 p2d p2 1k
rp1 p1d p1 1k
rp0 p0d p0 1k

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(vdd)
op
let supply = v(vdd)
set vddval = "$&supply"
let offset_i_mv = 1000*(v(ip) - v(in))
let offset_q_mv = 1000*(v(qp) - v(qn))
let cm_i = (v(ip) + v(in))/2
let cm_q = (v(qp) + v(qn))/2
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "cm_i = $&cm_i"
echo "cm_q = $&cm_q"

* ------------------------------------------------------------------------------
* Mid scale and the four ends of the trims
* ------------------------------------------------------------------------------
setplot const
let gcodes = vector(5)
let pcodes = vector(5)
let gcodes[0] = 32
let gcodes[1] = 0
let gcodes[2] = 63
let gcodes[3] = 32
let gcodes[4] = 32
let pcodes[0] = 32
let pcodes[1] = 32
let pcodes[2] = 32
let pcodes[3] = 0
let pcodes[4] = 63
let mags = vector(5)
let phases = vector(5)
let skew = cos(skew_deg*pi/180) + j(1)*sin(skew_deg*pi/180)
let runs = 0

let k = 0
while k < 5
  let g = gcodes[k]
  let p = pcodes[k]
  let b = (floor(g/32) - 2*floor(g/64))*$vddval
  alter vg5 dc = $&b
  let b = (floor(g/16) - 2*floor(g/32))*$vddval
  alter vg4 dc = $&b
  let b = (floor(g/8) - 2*floor(g/16))*$vddval
  alter vg3 dc = $&b
  let b = (floor(g/4) - 2*floor(g/8))*$vddval
  alter vg2 dc = $&b
  let b = (floor(g/2) - 2*floor(g/4))*$vddval
  alter vg1 dc = $&b
  let b = (g - 2*floor(g/2))*$vddval
  alter vg0 dc = $&b
  let b = (floor(p/32) - 2*floor(p/64))*$vddval
  alter vp5 dc = $&b
  let b = (floor(p/16) - 2*floor(p/32))*$vddval
  alter vp4 dc = $&b
  let b = (floor(p/8) - 2*floor(p/16))*$vddval
  alter vp3 dc = $&b
  let b = (floor(p/4) - 2*floor(p/8))*$vddval
  alter vp2 dc = $&b
  let b = (floor(p/2) - 2*floor(p/4))*$vddval
  alter vp1 dc = $&b
  let b = (p - 2*floor(p/2))*$vddval
  alter vp0 dc = $&b
  alter vsip acmag = 0.5
  alter vsin acmag = 0.5
  alter vsqp acmag = 0
  alter vsqn acmag = 0
  ac lin 1 1.01meg 1.01meg
  set pi = $curplot
  alter vsip acmag = 0
  alter vsin acmag = 0
  alter vsqp acmag = 0.5
  alter vsqn acmag = 0.5
  ac lin 1 1.01meg 1.01meg
  set pq = $curplot
  let zi = {$pi}.v(ip) - {$pi}.v(in)
  let zx = {$pi}.v(qp) - {$pi}.v(qn)
  let zq = {$pq}.v(qp) - {$pq}.v(qn)
  let ratio = (j(1)*const.skew*zq + zx)/zi
  let mags[k] = mag(ratio)
  let phases[k] = 180/pi*ph(ratio)
  destroy $pi
  let runs = runs + 1
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Headroom is what each trim has left, beyond the correction that this
* sample needs, toward the nearer end of its range. Phase is in percent of
* a radian, so that 1% weighs on the image like 1% of gain.
if runs = 5
  let gain_error_pct = 100*(mags[0] - 1)
  let phase_error_deg = phases[0] - 90
  let gain_need_pct = 100*(1/mags[0] - 1)
  let gain_low_pct = 100*(mags[1]/mags[0] - 1)
  let gain_high_pct = 100*(mags[2]/mags[0] - 1)
  let phase_need_deg = -phase_error_deg
  let phase_high_deg = phases[3] - phases[0]
  let phase_low_deg = phases[4] - phases[0]
  let gain_headroom_pct = min(gain_high_pct - gain_need_pct, gain_need_pct - gain_low_pct)
  let phase_headroom_deg = min(phase_high_deg - phase_need_deg, phase_need_deg - phase_low_deg)
  let phase_headroom_pct = 100*pi/180*phase_headroom_deg
  echo "gain_error_pct = $&gain_error_pct"
  echo "phase_error_deg = $&phase_error_deg"
  echo "gain_low_pct = $&gain_low_pct"
  echo "gain_high_pct = $&gain_high_pct"
  echo "phase_low_deg = $&phase_low_deg"
  echo "phase_high_deg = $&phase_high_deg"
  echo "gain_headroom_pct = $&gain_headroom_pct"
  echo "phase_headroom_pct = $&phase_headroom_pct"
end
rusage time
.endc
.end

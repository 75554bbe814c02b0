gopiq trims: Q/I ratio at 1.01 MHz against gain and phase codes
* ==============================================================================
* trims.sp  AC sweep of the trim codes on the TIA pair
* ==============================================================================
.include $ROOT/spice/gopiq_tia.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias vdd vss iref vcm ibi ibq ibc gopiq_bias
xtiai vdd vss bip bin ip in vcm ibi hold vdd vss vss vss vss vss gopiq_tia
xtiaq vdd vss bqp bqn qp qn vcm ibq hold g5 g4 g3 g2 g1 g0 gopiq_tia
* bench error: Q feedback resistance 5% low, 19 Rt across each Q path
xelp bqp qn vss sky130_fd_pr__res_high_po_0p35 l=56.44
xeln bqn qp vss sky130_fd_pr__res_high_po_0p35 l=56.44
xptrim vdd vss ip in bqp bqn p5 p4 p3 p2 p1 p0 gopiq_phasetrim

* sign detector load, 4 x 200 fF per output
xlip ip vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlin in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqp qp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqn qn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4

* ------------------------------------------------------------------------------
* Input drive, equal currents on I and Q through 300 ohm
* ------------------------------------------------------------------------------
* Every source has phase 0 (antiphase on the negative inputs). I and Q are
* driven in separate runs, so that the quadrature of the mixer can be put
* back by superposition: Q input current = +j I input current, as for the
* calibration tone above the LO.
vsip srcip 0 dc {0.278*vdd} ac 0.5
vsin srcin 0 dc {0.278*vdd} ac 0.5 180
vsqp srcqp 0 dc {0.278*vdd} ac 0.5
vsqn srcqn 0 dc {0.278*vdd} ac 0.5 180
rsip srcip bip 300
rsin srcin bin 300
rsqp srcqp bqp 300
rsqn srcqn bqn 300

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
save v(ip) v(in) v(qp) v(qn) v(vdd) v(vcm) i(vdd)

* operating point at mid codes
op
let supply = v(vdd)
let vcmv = v(vcm)
let cmi = (v(ip)+v(in))/2
let cmq = (v(qp)+v(qn))/2
print supply vcmv cmi cmq i(vdd)
set vddval = "$&supply"

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Vectors kept in the constants plot outlive the AC runs
setplot const
let gcodes = vector(10)
let pcodes = vector(10)
let gcodes[0] = 0
let gcodes[1] = 31
let gcodes[2] = 32
let gcodes[3] = 33
let gcodes[4] = 63
let gcodes[5] = 32
let gcodes[6] = 32
let gcodes[7] = 32
let gcodes[8] = 32
let gcodes[9] = 32
let pcodes[0] = 32
let pcodes[1] = 32
let pcodes[2] = 32
let pcodes[3] = 32
let pcodes[4] = 32
let pcodes[5] = 0
let pcodes[6] = 31
let pcodes[7] = 33
let pcodes[8] = 63
let pcodes[9] = 32
let mags = vector(10)
let phases = vector(10)
let injects = vector(10)
let runs = 0

let k = 0
while k < 10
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
  let ratio = (j(1)*zq + zx)/zi
  let same = (zq + zx)/zi
  let mags[k] = mag(ratio)
  let phases[k] = 180/pi*ph(ratio)
  let injects[k] = mag(same)
  destroy $pi
  let runs = runs + 1
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A run that failed leaves runs short of 10 and prints no figure.
if runs = 10
  let k = 0
  while k < 10
    let g = gcodes[k]
    let p = pcodes[k]
    let m = mags[k]
    let a = phases[k]
    let s = injects[k]
    if k < 5
      echo "ratio_gcode_$&g = $&m"
      echo "phase_deg_gcode_$&g = $&a"
    end
    if k > 4
      if k < 9
        echo "ratio_pcode_$&p = $&m"
        echo "phase_deg_pcode_$&p = $&a"
        echo "inphase_ratio_pcode_$&p = $&s"
      end
    end
    let k = k + 1
  end
  let mid = mags[2]
  let gain_step_pct = 100*(mags[3]-mags[1])/2/mid
  let gain_low_pct = 100*(mags[0]/mid-1)
  let gain_high_pct = 100*(mags[4]/mid-1)
  let phase_step_deg = (phases[7]-phases[6])/2
  let phase_low_deg = phases[5]-phases[2]
  let phase_high_deg = phases[8]-phases[2]
  let phase_gain_step_pct = 100*(mags[7]-mags[6])/2/mid
  let phase_gain_span_pct = 100*(mags[8]-mags[5])/63/mid
  let inject_step_pct = 100*(injects[7]-injects[6])/2/injects[2]
  echo "gain_step_pct = $&gain_step_pct"
  echo "gain_low_pct = $&gain_low_pct"
  echo "gain_high_pct = $&gain_high_pct"
  echo "phase_step_deg = $&phase_step_deg"
  echo "phase_low_deg = $&phase_low_deg"
  echo "phase_high_deg = $&phase_high_deg"
  echo "phase_gain_step_pct = $&phase_gain_step_pct"
  echo "phase_gain_span_pct = $&phase_gain_span_pct"
  let phase_gain_abs_pct = abs(phase_gain_step_pct)
  echo "phase_gain_abs_pct = $&phase_gain_abs_pct"
  echo "inject_step_pct = $&inject_step_pct"
end
.endc
.end

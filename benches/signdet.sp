gopiq_signdet, quadrature tones at 1.01 MHz, 32 decisions per comparator
* ==============================================================================
* signdet.sp  Sign detector decisions against the sampled inputs
* ==============================================================================
.param vcm    = {0.278*vdd}
.param amp    = 0.09
.param fif    = 1.01meg
.param phase0 = 17

.include $ROOT/spice/gopiq_signdet.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iib ibias 0 10u

* ------------------------------------------------------------------------------
* TIA outputs, 180 mV differential amplitude, Q lags I by 90 degrees
* ------------------------------------------------------------------------------
* 50 ohm stands for the closed-loop TIA output
vip sip 0 sin({vcm} {amp} {fif} 0 0 {phase0})
vin sin 0 sin({vcm} {amp} {fif} 0 0 {phase0+180})
vqp sqp 0 sin({vcm} {amp} {fif} 0 0 {phase0-90})
vqn sqn 0 sin({vcm} {amp} {fif} 0 0 {phase0+90})
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* ------------------------------------------------------------------------------
* Clock, 8 MHz, first sampling edge at 200 ns
* ------------------------------------------------------------------------------
vclk sclk 0 pulse({vdd} 0 200n 0.5n 0.5n 62n 125n)
rclk sclk clk 200

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xsd vdd 0 clk ibias ip in qp qn si sq ssum sdiff gopiq_signdet

* ------------------------------------------------------------------------------
* Logic inputs as loads
* ------------------------------------------------------------------------------
xlpi lsi si    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlni lsi si    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpq lsq sq    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnq lsq sq    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlps lss ssum  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlns lss ssum  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpd lsd sdiff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnd lsd sdiff 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cli lsi 0 5f
clq lsq 0 5f
cls lss 0 5f
cld lsd 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(ip) v(in) v(qp) v(qn) v(si) v(sq) v(ssum) v(sdiff)
+ v(xsd.store) v(xsd.track) v(xsd.share) v(xsd.evalb) i(vdd)
tran 0.1n 4.3u 0 0.5n

let vth   = 0.5*v(vdd)[0]
let vi    = v(ip) - v(in)
let vq    = v(qp) - v(qn)
let vsum  = 0.5*(vi + vq)
let vdiff = 0.5*(vi - vq)

* sampled inputs and decisions, one row per sample
let vsup = v(vdd)[0]
echo "# vdd $&vsup" > signdet_samples.txt
echo "# k t_sample i q sum diff si sq ssum sdiff held_si held_sq held_ssum held_sdiff" >> signdet_samples.txt
let k = 1
while k <= 32
  let ts = -1
  let tr = -1
  let tn = -1
  meas tran ts when v(xsd.store)=$&vth fall=$&k > /dev/null
  meas tran tr when v(clk)=$&vth rise=$&k > /dev/null
  let kn = k + 1
  meas tran tn when v(clk)=$&vth rise=$&kn > /dev/null
  if ts < 0 or tr < 0 or tn < 0
    echo "meas_failed $&k" >> signdet_samples.txt
    break
  end
  meas tran si_s   find vi    at=$&ts > /dev/null
  meas tran sq_s   find vq    at=$&ts > /dev/null
  meas tran ss_s   find vsum  at=$&ts > /dev/null
  meas tran sd_s   find vdiff at=$&ts > /dev/null
  let td = tr + 10n
  meas tran si_d   find v(si)    at=$&td > /dev/null
  meas tran sq_d   find v(sq)    at=$&td > /dev/null
  meas tran ss_d   find v(ssum)  at=$&td > /dev/null
  meas tran sd_d   find v(sdiff) at=$&td > /dev/null
  meas tran si_h   find v(si)    at=$&tn > /dev/null
  meas tran sq_h   find v(sq)    at=$&tn > /dev/null
  meas tran ss_h   find v(ssum)  at=$&tn > /dev/null
  meas tran sd_h   find v(sdiff) at=$&tn > /dev/null
  echo "$&k $&ts $&si_s $&sq_s $&ss_s $&sd_s $&si_d $&sq_d $&ss_d $&sd_d $&si_h $&sq_h $&ss_h $&sd_h" >> signdet_samples.txt
  let k = k + 1
end

* phase gaps around the 10th sample, 50% crossings
let t_store_fall = -1
let t_track_fall = -1
let t_share_rise = -1
let t_share_fall = -1
let t_track_rise = -1
let t_store_rise = -1
let t_evalb_fall = -1
meas tran t_store_fall when v(xsd.store)=$&vth fall=10 > /dev/null
meas tran t_track_fall when v(xsd.track)=$&vth fall=10 > /dev/null
meas tran t_share_rise when v(xsd.share)=$&vth rise=10 > /dev/null
meas tran t_share_fall when v(xsd.share)=$&vth fall=10 > /dev/null
meas tran t_track_rise when v(xsd.track)=$&vth rise=10 > /dev/null
meas tran t_store_rise when v(xsd.store)=$&vth rise=10 > /dev/null
meas tran t_evalb_fall when v(xsd.evalb)=$&vth fall=10 > /dev/null
if t_store_fall > 0 and t_track_fall > 0 and t_share_rise > 0 and t_share_fall > 0 and t_track_rise > 0 and t_store_rise > 0 and t_evalb_fall > 0
  let gap_sample = 1e9*(t_track_fall - t_store_fall)
  let gap_share  = 1e9*(t_share_rise - t_track_fall)
  let gap_track  = 1e9*(t_track_rise - t_share_fall)
  let gap_latch  = 1e9*(t_store_rise - t_evalb_fall)
  echo "gap_sample_ns = $&gap_sample"
  echo "gap_share_ns = $&gap_share"
  echo "gap_track_ns = $&gap_track"
  echo "gap_latch_ns = $&gap_latch"
  let nonoverlap = gap_sample
  if gap_share < nonoverlap
    let nonoverlap = gap_share
  end
  if gap_track < nonoverlap
    let nonoverlap = gap_track
  end
  echo "nonoverlap_ns = $&nonoverlap"
end

* supply current over 24 whole clock periods
let iavg = 1
meas tran iavg avg i(vdd) from=1u to=4u > /dev/null
if iavg < 0
  let idd = -1e6*iavg
  echo "idd_ua = $&idd"
end
.endc
.end

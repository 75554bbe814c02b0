gopiq_signdet, 3 mV samples right after 100 mV of the other sign
* ==============================================================================
* signdet.sp  Sign detector decisions against the held samples
* ==============================================================================
.param vcm    = {0.278*vdd}
.param big    = 0.1
.param small  = 3m
.param flo    = 432.92e6
.param rip1   = 4.5m
.param rip2   = 2.2m
.param rip3   = 1.3m
.param tclk   = 125n
.param tfirst = 200n

.include $ROOT/spice/gopiq_signdet.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iib ibias 0 10u

* ------------------------------------------------------------------------------
* Sample pattern
* ------------------------------------------------------------------------------
* Eight samples repeat: (I, Q) = (+B, -B), (-s, +s), (+B, +B), (-s, -s),
* (-B, +B), (+s, -s), (-B, -B), (+s, +s). Every small sample of I, Q,
* (I+Q)/2 and (I-Q)/2 follows a big one of the other sign on the same
* channel, and the pattern has 96 samples above 2 mV in 32. The levels move
* 10 ns after each sampling edge, while the caps are off the inputs.
.func slot()  {floor((time - tfirst - 10n)/tclk) + 1}
.func phase() {slot() - 8*floor(slot()/8)}
.func ilevel() {phase() == 0 ? big : phase() == 2 ? big : phase() == 4 ? -big : phase() == 6 ? -big
+              : phase() == 1 ? -small : phase() == 3 ? -small : small}
.func qlevel() {phase() == 0 ? -big : phase() == 2 ? big : phase() == 4 ? big : phase() == 6 ? -big
+              : phase() == 1 ? small : phase() == 3 ? -small : phase() == 5 ? -small : small}
bi ir 0 v={ilevel()}
bq qr 0 v={qlevel()}

* 1 ns edges on the level steps
rsi ir ie 1k
csi ie 0 1p
rsq qr qe 1k
csq qe 0 1p

* ------------------------------------------------------------------------------
* TIA outputs with LO ripple, behind the TIA's output impedance
* ------------------------------------------------------------------------------
* LO ripple as the whole circuit shows it at the TIA outputs (function bench,
* tt_27C_1v80, over the counting window): 9 mV differential at the LO and
* 2.6 mV at three times the LO, Q a quarter LO period late, and 2.2 mV
* common mode at twice the LO, in antiphase between I and Q
.param w1 = {6.283185307*flo}
bip sip 0 v=vcm + 0.5*v(ie) + rip1*sin(w1*time) + rip2*sin(2*w1*time) + rip3*sin(3*w1*time)
bin sin 0 v=vcm - 0.5*v(ie) - rip1*sin(w1*time) + rip2*sin(2*w1*time) - rip3*sin(3*w1*time)
bqp sqp 0 v=vcm + 0.5*v(qe) - rip1*cos(w1*time) - rip2*sin(2*w1*time) + rip3*cos(3*w1*time)
bqn sqn 0 v=vcm - 0.5*v(qe) + rip1*cos(w1*time) - rip2*sin(2*w1*time) - rip3*cos(3*w1*time)

* Output impedance of each TIA output, half the differential impedance of
* the I TIA at tt_27C_1v80 (the stability bench's circuit with the mixer
* switches on, the first-cut samplers as load and a differential AC current
* at the outputs), fitted within 25% from 100 kHz to 3.5 GHz:
* (186 ohm || 1.48 nF) + 11.7 ohm + (13.4 ohm || 16.8 nH), shunted by
* 0.57 ohm + 22.8 pF.
.subckt tia_zout src out
r1  src a   186
c1  src a   1.48n
r2  a   b   11.7
r3  b   out 13.4
l3  b   out 16.8n
r4  out c   0.57
c4  c   0   22.8p
.ends tia_zout
xzip sip ip tia_zout
xzin sin in tia_zout
xzqp sqp qp tia_zout
xzqn sqn qn tia_zout

* ------------------------------------------------------------------------------
* Clock, 8 MHz, first sampling edge at 200 ns
* ------------------------------------------------------------------------------
vclk sclk 0 pulse({vdd} 0 {tfirst} 0.5n 0.5n 62n {tclk})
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

* ------------------------------------------------------------------------------
* Held samples
* ------------------------------------------------------------------------------
* What each channel holds once its bottom plates float, read as the
* comparator sees it: once the share switches have joined the plates, the
* bottom-plate difference is minus the held sample. The plates tp1 to tn2
* of xsami and xsamq are alike in the schematic, so LVS cannot name them in
* the extracted netlist, and the bench reads only nets that it can name.
bhi hi 0 v=v(xsd.ibn) - v(xsd.ibp)
bhq hq 0 v=v(xsd.qbn) - v(xsd.qbp)
bhs hs 0 v=v(xsd.sbn) - v(xsd.sbp)
bhd hd 0 v=v(xsd.dbn) - v(xsd.dbp)

.control
set num_threads=1
save v(vdd) v(clk) v(si) v(sq) v(ssum) v(sdiff) v(hi) v(hq) v(hs) v(hd)
+ v(xsd.ibp) v(xsd.ibn) v(xsd.qbp) v(xsd.qbn) v(xsd.sbp) v(xsd.sbn) v(xsd.dbp) v(xsd.dbn)
+ v(xsd.store) v(xsd.storeb) v(xsd.track) v(xsd.share) v(xsd.evalb) i(vdd)
tran 0.1n 4.3u 0 0.5n

let vth = 0.5*v(vdd)[0]
let bi = v(xsd.ibp) - v(xsd.ibn)
let bq = v(xsd.qbp) - v(xsd.qbn)
let bs = v(xsd.sbp) - v(xsd.sbn)
let bd = v(xsd.dbp) - v(xsd.dbn)

* held samples and decisions, one row per sample
let vsup = v(vdd)[0]
echo "# vdd $&vsup" > signdet_samples.txt
echo "# k t_sample i q sum diff si sq ssum sdiff held_si held_sq held_ssum held_sdiff" >> signdet_samples.txt
let k = 1
let residual = 0
while k <= 32
  let ts = -1
  let tr = -1
  let tn = -1
  let tsh = -1
  meas tran ts when v(xsd.storeb)=$&vth rise=$&k > /dev/null
  meas tran tsh when v(xsd.share)=$&vth fall=$&k > /dev/null
  meas tran tr when v(clk)=$&vth rise=$&k > /dev/null
  let kn = k + 1
  meas tran tn when v(clk)=$&vth rise=$&kn > /dev/null
  if ts < 0 or tsh < ts or tr < 0 or tn < 0
    echo "meas_failed $&k" >> signdet_samples.txt
    break
  end
  let th = tsh - 1n
  meas tran si_s find v(hi) at=$&th > /dev/null
  meas tran sq_s find v(hq) at=$&th > /dev/null
  meas tran ss_s find v(hs) at=$&th > /dev/null
  meas tran sd_s find v(hd) at=$&th > /dev/null
  let td = tr + 10n
  meas tran si_d find v(si)    at=$&td > /dev/null
  meas tran sq_d find v(sq)    at=$&td > /dev/null
  meas tran ss_d find v(ssum)  at=$&td > /dev/null
  meas tran sd_d find v(sdiff) at=$&td > /dev/null
  meas tran si_h find v(si)    at=$&tn > /dev/null
  meas tran sq_h find v(sq)    at=$&tn > /dev/null
  meas tran ss_h find v(ssum)  at=$&tn > /dev/null
  meas tran sd_h find v(sdiff) at=$&tn > /dev/null
  echo "$&k $&ts $&si_s $&sq_s $&ss_s $&sd_s $&si_d $&sq_d $&ss_d $&sd_d $&si_h $&sq_h $&ss_h $&sd_h" >> signdet_samples.txt

  * bottom-plate difference left from the previous sample when they float
  meas tran ri find bi at=$&ts > /dev/null
  meas tran rq find bq at=$&ts > /dev/null
  meas tran rs find bs at=$&ts > /dev/null
  meas tran rd find bd at=$&ts > /dev/null
  if abs(ri) > residual
    let residual = abs(ri)
  end
  if abs(rq) > residual
    let residual = abs(rq)
  end
  if abs(rs) > residual
    let residual = abs(rs)
  end
  if abs(rd) > residual
    let residual = abs(rd)
  end
  let k = k + 1
end
let residual_mv = 1e3*residual
echo "reset_residual_mv = $&residual_mv"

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

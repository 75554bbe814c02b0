gopiq_mixer: switch on-resistance, LO drive power and gate duty
* ==============================================================================
* mixer.sp  Mixer switch resistance, LO drive power and duty
* ==============================================================================
.param tlo  = {1/432.92e6}
.param tedge = 40p
.param vcm  = {0.278*vdd}
.csparam tlo = {tlo}
.csparam vsupply = {vdd}

vdd   vdd   0 {vdd}
vddlo vddlo 0 {vdd}
vddst vddst 0 {vdd}
vcm   cm    0 {vcm}

* ------------------------------------------------------------------------------
* Running mixer, LO drive from vddlo
* ------------------------------------------------------------------------------
* 25% phases, 50% crossings a quarter period apart, 50 ohm source each
vlo0   lo0_s   0 pulse(0 {vdd} 0          {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo90  lo90_s  0 pulse(0 {vdd} {tlo/4}    {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo180 lo180_s 0 pulse(0 {vdd} {tlo/2}    {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo270 lo270_s 0 pulse(0 {vdd} {3*tlo/4}  {tedge} {tedge} {tlo/4-tedge} {tlo})
rlo0   lo0_s   lo0   50
rlo90  lo90_s  lo90  50
rlo180 lo180_s lo180 50
rlo270 lo270_s lo270 50

* port switch on, 50 ohm source at 0 V
vant  ant_s 0 0
rant  ant_s ant 50
xsw   vdd 0 ant rfin vdd gopiq_tswitch
xmix  vdd 0 vddlo rfin lo0 lo90 lo180 lo270 bip bin bqp bqn gopiq_mixer

* TIA input stand-in: summing-node capacitance and a DC return to the
* common mode
xcbip bip 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
xcbin bin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
xcbqp bqp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
xcbqn bqn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
xrbip bip cm 0 sky130_fd_pr__res_high_po_1p41 l=20
xrbin bin cm 0 sky130_fd_pr__res_high_po_1p41 l=20
xrbqp bqp cm 0 sky130_fd_pr__res_high_po_1p41 l=20
xrbqn bqn cm 0 sky130_fd_pr__res_high_po_1p41 l=20

* ------------------------------------------------------------------------------
* Static mixer for on-resistance, lo0 and lo180 held high
* ------------------------------------------------------------------------------
rst_on  vddst st_on  50
rst_off 0     st_off 50
xmixs vdd 0 vddst rfin_s st_on st_off st_on st_off sp sn sqp sqn gopiq_mixer
ist   cm sp dc 100u
vstn  sn cm 0
rsqp  sqp cm 1k
rsqn  sqn cm 1k
rrfs  rfin_s 0 1k

.control
set num_threads=1
save v(sp) v(xmixs.sw) v(xmix.g0) v(xmix.g90) i(vddlo)
op
let ron = (v(sp) - v(xmixs.sw)) / 100u
echo "ron_ohm = $&ron"

tran 1p 30n 0 2p
let vhalf = vsupply / 2
let tstart = 8 * tlo
let tstop = 12 * tlo
meas tran ilo avg i(vddlo) from=$&tstart to=$&tstop
meas tran g0rise when v(xmix.g0)=$&vhalf rise=8
meas tran g0fall when v(xmix.g0)=$&vhalf fall=8
meas tran g90rise when v(xmix.g90)=$&vhalf rise=8
if ( g0rise > 0 ) & ( g0fall > g0rise ) & ( g90rise > g0rise )
  let lo_power_mw = -ilo * vsupply * 1e3
  let duty_pct = 100 * (g0fall - g0rise) / tlo
  let gap_ps = (g90rise - g0fall) * 1e12
  echo "lo_power_mw = $&lo_power_mw"
  echo "duty_pct = $&duty_pct"
  echo "gap_ps = $&gap_ps"
end
.endc
.end

gopiq_tswitch: series resistance and off isolation of the port switch
* ==============================================================================
* tswitch.sp  Port T-switch on-resistance and isolation
* ==============================================================================
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Two port switches on one common node, cal on, ant off
* ------------------------------------------------------------------------------
* Copy a carries the ant tone and copy b the cal tone. The ratio of their
* transfers to com is the isolation, which does not depend on the load.
vant_a  src_ant_a 0 dc 0 ac 1
rant_a  src_ant_a ant_a 50
vcal_a  src_cal_a 0 dc 0
rcal_a  src_cal_a cal_a 50
xsant_a vdd 0 ant_a com_a off_a gopiq_tswitch
xscal_a vdd 0 cal_a com_a on_a  gopiq_tswitch

vant_b  src_ant_b 0 dc 0
rant_b  src_ant_b ant_b 50
vcal_b  src_cal_b 0 dc 0 ac 1
rcal_b  src_cal_b cal_b 50
xsant_b vdd 0 ant_b com_b off_b gopiq_tswitch
xscal_b vdd 0 cal_b com_b on_b  gopiq_tswitch

* mode drive through the output resistance of a small inverter
von  on_src  0 {vdd}
voff off_src 0 0
ron_a  on_src  on_a  1k
roff_a off_src off_a 1k
ron_b  on_src  on_b  1k
roff_b off_src off_b 1k

* C_ac and the mixer input seen from com, with the switches at the 0.5 V channel
xcac_a com_a mix_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26
xcac_b com_b mix_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26
xrmix_a mix_a cm 0 sky130_fd_pr__res_high_po_5p73 l=3
xrmix_b mix_b cm 0 sky130_fd_pr__res_high_po_5p73 l=3
vcm cm 0 0.5

* ------------------------------------------------------------------------------
* On-resistance at DC, ports at 0 V
* ------------------------------------------------------------------------------
xsron vdd 0 ron_pad ron_com on_r gopiq_tswitch
ron_on on_src on_r 1k
iron 0 ron_pad dc 1m
vron_com ron_com 0 0

.control
set num_threads=1
save v(ron_pad) v(com_a) v(com_b)
op
let ron = v(ron_pad) / 1m
echo "ron_ohm = $&ron"
ac lin 1 434e6 434e6
let iso = db(mag(v(com_b)) / mag(v(com_a)))
echo "isolation_db = $&iso"
.endc
.end

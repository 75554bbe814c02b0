conversion known answer: 50 ohm source into a 50 ohm load in place of the receiver
* ==============================================================================
* conversion_50ohm.sp  Reference case for the conversion gain definition
* ==============================================================================
* Run from tests/cases with: ngspice -b conversion_50ohm.sp
* Both outputs are the load voltages of 50 ohm sources at -40 dBm, so every
* gain against EMF/2 must read 0 dB in the window.
.param emf = 6.32456e-3
.param fif = 1e6
.csparam emf = {emf}
.csparam fif = {fif}

vsa sa 0 sin(0 {emf} {fif} 0 0 17)
rsa sa out_i 50
rla out_i 0 50
vsb sb 0 sin(0 {emf} {fif} 0 0 -73)
rsb sb out_q 50
rlb out_q 0 50

.control
set num_threads=1
tran 2n 1.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata conversion_50ohm/conversion_waves.txt out_i out_q
echo "emf_v $&emf" > conversion_50ohm/conversion_settings.txt
echo "if_hz $&fif" >> conversion_50ohm/conversion_settings.txt
echo "ant_start_s 0.5e-6" >> conversion_50ohm/conversion_settings.txt
echo "ant_stop_s 1.5e-6" >> conversion_50ohm/conversion_settings.txt
.endc
.end

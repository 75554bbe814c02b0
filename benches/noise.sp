gopiq noise figure: .noise estimate on an LTI baseband equivalent of the I path
* ==============================================================================
* noise.sp  DSB noise figure estimate of the I path at 1 MHz
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate from .noise on a linear
* time-invariant equivalent of the switched path.
*
* Equivalent circuit
*   The source (Rs = 50 ohm), the on T-switch (Ron,t) and the on mixer switch
*   (Ron,m) form Rtot = Rs + Ron,t + Ron,m, which joins each TIA input for a
*   quarter of every LO period. Averaged over the period, each input sees
*   4 Rtot to the source, with 4 Rs and 4 (Ron,t + Ron,m) as separate
*   resistors here. Ron,t and Ron,m are taken at this corner from real
*   switches held on in the same deck (T-switch with its ports at 0 V, mixer
*   switch driven by its LO buffer with its channel at vcm). The TIA, its
*   bias, the mixer's baseband capacitors and the sign detector's 0.8 pF per
*   output are the real devices. The reactance of C_ac at 434 MHz has no
*   baseband equivalent and is left out.
*
* Folding
*   White noise of Rtot times the 25% switching function s(t) gives each
*   input a current noise of 4kT Rtot <s^2> / Rtot^2 = 4kT / (4 Rtot), which
*   is exactly the noise of the 4 Rtot resistor. That noise therefore already
*   holds the noise folded from every LO harmonic. The noise of Rs in the two
*   signal sidebands alone is 8/pi^2 of it: the signal gain is set by the
*   first Fourier coefficient of s(t), sqrt(2)/pi, and
*   2 (sqrt(2)/pi)^2 / <s^2> = 8/pi^2. The DSB noise factor is
*     F = N_total / (8/pi^2 N_rs) = pi^2/8 (N_rs + N_sw) / N_rs + N_tia / (8/pi^2 N_rs)
*   so pi^2/8 is applied once, to the source and switch noise, and never to
*   the TIA noise. N_rs is the output noise of the two 4 Rs resistors,
*   N_sw that of the two switch resistors, N_total the whole output noise.
*   gopiq.noise does this arithmetic from the densities written below.
*   With no switch and a noiseless TIA it gives pi^2/8 (0.91 dB), the known
*   floor of a 4-phase passive mixer.
*
* OTA input noise
*   A second .noise run on the probed copy is referred to vprp, a 0 V source
*   in series with one OTA input. Its output over input density is the noise
*   gain from the OTA's differential input, 1 + Zf/Zs at 1 MHz with Zs the
*   4 Rtot arm and the baseband capacitance. Each OTA device's output density
*   over that gain is its share of the OTA input noise, which gopiq.noise
*   prints as a table.
*
* Source temperature
*   The noise factor is defined against a source at the standard noise
*   temperature of 290 K, so the four source resistors (rsrcp, rsrcn and
*   the probed copy's pair) are held at 290 K with dtemp whatever the
*   circuit temperature; every other device is at the corner temperature.
*   The post script refuses a record whose source is at any other
*   temperature.
*
* Budget at ss_85C_1v62 (output densities, V/rtHz, noise bench)
*   source 4 Rs pair, 290 K      19.1 n
*   switch resistors             15.6 n
*   OTA, 3.67 n x gain 11.4      41.6 n
*   rest, mostly the T network   18.8 n
*   total                        51.9 n
*   F = (51.9 / 19.1)^2 / (8/pi^2) = 9.11, NF 9.59 dB. At this corner
*   10 dB is reached at about 3.94 nV/rtHz of OTA noise. The pair gives
*   2.6 nV/rtHz of it, the NMOS cascodes 1.8, the fold resistors 1.4 and the
*   top resistors 1.0 (each pair of devices summed in power).
.param vcm   = {0.278*vdd}
.param itest = 1m
.csparam itest = {itest}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Baseband source, 4 Rs per input
* ------------------------------------------------------------------------------
vbb  bbp 0 dc 0 ac 1
ebbn bbn 0 bbp 0 -1
cacp bbp acp 1u
cacn bbn acn 1u
rsrcp acp swp 200
rsrcn acn swn 200

* switch resistance, set from the extracted Ron before the noise run
rswp swp inp 100
rswn swn inn 100

* baseband capacitors of the mixer outputs
xcbp inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbn inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* ------------------------------------------------------------------------------
* I TIA with its bias and output load
* ------------------------------------------------------------------------------
iiref vdd iref 10u
xbias vdd 0 iref vcm_tia ibi ibq ibc gopiq_bias
xtia vdd 0 inp inn outp outn vcm_tia ibi 0 vdd 0 0 0 0 0 gopiq_tia
* stand-in for the comparator bias consumer
xmbc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcop outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Probed copy of the I TIA for the OTA noise gain
* ------------------------------------------------------------------------------
* The same parts as gopiq_tia, on ibq, with a 0 V source in series with each
* OTA input. A .noise run referred to vprp gives the noise gain from the
* OTA's differential input to the output, so the OTA devices of this copy
* can be read as input-referred densities. Its total output noise must equal
* that of xtia, which the post script checks.
rsrcpr acp swpr 200
rsrcnr acn swnr 200
rswpr  swpr rinp 100
rswnr  swnr rinn 100
xcbpr  rinp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbnr  rinn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

vprp rinp oinp dc 0 ac 0
vprn rinn oinn dc 0 ac 0
xref  vdd 0 oinp oinn routp routn vcm_tia ibq gopiq_ota
xfbr  vdd 0 rinp rinn routp routn vdd 0 0 0 0 0 gopiq_gaintrim
xcfpr rinp routn sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12
xcfnr rinn routp sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12
xhnbr holdbr 0      0   0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpbr holdbr 0      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhnsr holdgr holdbr 0   0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpsr holdgr holdbr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhcpr rinp holdgr vcm_tia 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhcnr rinn holdgr vcm_tia 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwrinp  rinp   0 20f
cwrinn  rinn   0 20f
cwroutp routp  0 20f
cwroutn routn  0 20f
cwholdg holdgr 0 5f
xcopr routp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xconr routn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Switches held on for Ron at this corner
* ------------------------------------------------------------------------------
* The T-switch is fed from a voltage through 100 ohm, because an ideal
* current source into its on channel fails every operating-point step at
* ff, -40 C.
xst   vdd 0 tpad 0 vdd gopiq_tswitch
vtsrc tsrc 0 dc {100*itest}
rtsrc tsrc tpad 100

vcmr cmr 0 {vcm}
rlh vdd lohi 50
rll 0   lolo 50
xmx vdd 0 vdd mrf lohi lolo lohi lolo mbip mbin mbqp mbqn gopiq_mixer
im   cmr mbip dc {itest}
vmbn mbin cmr 0
rmqp mbqp cmr 1k
rmqn mbqn cmr 1k
rmrf mrf 0 1k

.include $ROOT/spice/gopiq_tia.spice

.control
set num_threads=1

* A failed operating point must stop the run rather than fall back to a
* short transient, whose end state is no operating point here.
optran 1 1 1 0 10u 0
op
let ront = v(tpad) / ((100*itest - v(tpad)) / 100)
let ronm = (v(mbip) - v(xmx.sw)) / itest
let rsw = 4 * (ront + ronm)
* source resistors at 290 K (16.85 C)
let dtsrc = 16.85 - @rsrcp[temp]
alter rsrcp dtemp = $&dtsrc
alter rsrcn dtemp = $&dtsrc
alter rsrcpr dtemp = $&dtsrc
alter rsrcnr dtemp = $&dtsrc
let tsp = @rsrcp[temp] + @rsrcp[dtemp] + 273.15
let tsn = @rsrcn[temp] + @rsrcn[dtemp] + 273.15
let tcp = @rsrcpr[temp] + @rsrcpr[dtemp] + 273.15
let tcn = @rsrcnr[temp] + @rsrcnr[dtemp] + 273.15
echo "ron_tswitch_ohm $&ront" > noise_switches.txt
echo "ron_mixer_ohm $&ronm" >> noise_switches.txt
echo "source_p_temp_k $&tsp" >> noise_switches.txt
echo "source_n_temp_k $&tsn" >> noise_switches.txt
echo "copy_p_temp_k $&tcp" >> noise_switches.txt
echo "copy_n_temp_k $&tcn" >> noise_switches.txt
alter rswp = $&rsw
alter rswn = $&rsw
alter rswpr = $&rsw
alter rswnr = $&rsw
noise v(outp,outn) vbb lin 1 1e6 1e6 1
setplot noise1
print all > noise_densities.txt
noise v(routp,routn) vprp lin 1 1e6 1e6 1
setplot noise2
print all > noise_ota.txt
.endc
.end

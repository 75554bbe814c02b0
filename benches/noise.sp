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
xtia vdd 0 inp inn outp outn vcm_tia ibi 0 vdd 0 0 0 0 0 gopiq_tia rscale=1
* stand-ins for the other bias consumers and the sign detector load
xmbq ibq ibq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcop outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcon outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Switches held on for Ron at this corner
* ------------------------------------------------------------------------------
xst vdd 0 tpad 0 vdd gopiq_tswitch
it  0 tpad dc {itest}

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
op
let ront = v(tpad) / itest
let ronm = (v(mbip) - v(xmx.sw)) / itest
let rsw = 4 * (ront + ronm)
echo "ron_tswitch_ohm $&ront" > noise_switches.txt
echo "ron_mixer_ohm $&ronm" >> noise_switches.txt
alter rswp = $&rsw
alter rswn = $&rsw
noise v(outp,outn) vbb lin 1 1e6 1e6 1
setplot noise1
print all > noise_densities.txt
.endc
.end

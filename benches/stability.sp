gopiq stability: TIA differential and common-mode loop gain by Tian injection
* ==============================================================================
* stability.sp  Loop gains of both TIAs for phase margins
* ==============================================================================
* The TIA is built here from the same parts as spice/gopiq_tia.spice, with a
* probe between the OTA outputs and the output nets: a series voltage source
* and a shunt current source per output, driven in phase (CM) or in
* antiphase (DM). Tian's two runs give the loop gain of each mode.
* The mixer has its LO inputs held at DC: all low (switches off) or all high
* (all four inputs joined on C_ac, the calibration T-switch and 50 ohm).
* The outputs carry the four samplers of the sign detector, held in track;
* its comparators are left out because their latches only slow the
* operating point and do not load the TIA.
* Every loop gain goes to stability_loops.txt (frequency, real, imaginary)
* under a line naming its case and mode; gopiq.stability takes the margins.

* Blocks that a configuration does not list are read from their schematics
.include $ROOT/spice/gopiq_bias.spice
.include $ROOT/spice/gopiq_mixer.spice
.include $ROOT/spice/gopiq_ota.spice
.include $ROOT/spice/gopiq_gaintrim.spice
.include $ROOT/spice/gopiq_phasetrim.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref dc 10u

xbias vdd vss iref vcm ibi ibq ibc gopiq_bias

* ------------------------------------------------------------------------------
* TIA I, code tied to mid scale
* ------------------------------------------------------------------------------
xotai vdd vss bip bin opi oni vcm ibi gopiq_ota
xfbi  vdd vss bip bin fpi fni vdd vss vss vss vss vss gopiq_gaintrim
xcfpi bip fni sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12
xcfni bin fpi sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12
xhnbi holdbi hold   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpbi holdbi hold   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhnsi holdgi holdbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpsi holdgi holdbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhcpi bip holdgi vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhcni bin holdgi vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwbipt bip vss 20f
cwbint bin vss 20f
cwfpit fpi vss 20f
cwfnit fni vss 20f
cwhgi  holdgi vss 5f

* probe
vtpi fpi opi dc 0 ac 0
vtni fni oni dc 0 ac 0
itpi 0 opi dc 0 ac 0
itni 0 oni dc 0 ac 0

* ------------------------------------------------------------------------------
* TIA Q, feedback resistance 5% low by 19 Rt across each path
* ------------------------------------------------------------------------------
xotaq vdd vss bqp bqn opq onq vcm ibq gopiq_ota
xfbq  vdd vss bqp bqn fpq fnq g5 g4 g3 g2 g1 g0 gopiq_gaintrim
xelpq bqp fnq vss sky130_fd_pr__res_high_po_0p35 l=56.44
xelnq bqn fpq vss sky130_fd_pr__res_high_po_0p35 l=56.44
xcfpq bqp fnq sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12
xcfnq bqn fpq sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=12
xhnbq holdbq hold   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpbq holdbq hold   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhnsq holdgq holdbq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpsq holdgq holdbq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhcpq bqp holdgq vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhcnq bqn holdgq vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwbqpt bqp vss 20f
cwbqnt bqn vss 20f
cwfpqt fpq vss 20f
cwfnqt fnq vss 20f
cwhgq  holdgq vss 5f

* probe
vtpq fpq opq dc 0 ac 0
vtnq fnq onq dc 0 ac 0
itpq 0 opq dc 0 ac 0
itnq 0 onq dc 0 ac 0

* ------------------------------------------------------------------------------
* Common-mode loop opener
* ------------------------------------------------------------------------------
* A 1 F capacitor on the CMFB sink gates kills the CM loop for AC and leaves
* the operating point alone; Blackman's formula then gives the CM loop gain
* from the output impedance with and without it.
cgcmi xotai.gcm vss 1e-18
cgcmq xotaq.gcm vss 1e-18

* ------------------------------------------------------------------------------
* Phase trim, loads and mixer model
* ------------------------------------------------------------------------------
xptrim vdd vss fpi fni bqp bqn p5 p4 p3 p2 p1 p0 gopiq_phasetrim

* samplers of the sign detector, tracking
.include $ROOT/spice/gopiq_sampler.spice
xsami vdd vss fpi fpi fni fni ibp ibn vref track share storeb gopiq_sampler
xsamq vdd vss fpq fpq fnq fnq qbp qbn vref track share storeb gopiq_sampler
xsams vdd vss fpi fpq fni fnq sbp sbn vref track share storeb gopiq_sampler
xsamd vdd vss fpi fnq fni fpq dbp dbn vref track share storeb gopiq_sampler
vtrack  track  0 dc {vdd}
vshare  share  0 dc 0
vstoreb storeb 0 dc 0
vref    vref   0 dc {vdd-0.2}

* receive-path wire loads
cwbip bip vss 30f
cwbin bin vss 30f
cwbqp bqp vss 30f
cwbqn bqn vss 30f
cwip  fpi vss 40f
cwin  fni vss 40f
cwqp  fpq vss 40f
cwqn  fnq vss 40f

* mixer with static LO into the calibration port, 50 ohm behind the 6.3 ohm
* of its T-switch; the T-switch itself is left out because its operating
* point needs source stepping at ff, -40 C, which costs minutes here
xmix vdd vss vdd rfin lo lo lo lo bip bin bqp bqn gopiq_mixer
rport rfin 0 56.3
vlo lod 0 dc 0
rlo lod lo 100

* ------------------------------------------------------------------------------
* Codes and hold
* ------------------------------------------------------------------------------
vhold holdd 0 dc 0
rhold holdd hold 1k
vg5 g5 0 dc 0
vg4 g4 0 dc 0
vg3 g3 0 dc 0
vg2 g2 0 dc 0
vg1 g1 0 dc 0
vg0 g0 0 dc 0
vp5 p5 0 dc 0
vp4 p4 0 dc 0
vp3 p3 0 dc 0
vp2 p2 0 dc 0
vp1 p1 0 dc 0
vp0 p0 0 dc 0

.control
set num_threads=1
save vdd fpi fni opi oni fpq fnq opq onq vtpi#branch vtni#branch vtpq#branch vtnq#branch

op
let supply = v(vdd)
set vddval = "$&supply"

* loop record, restarted on every run
set wr_singlescale
set appendwrite
echo "# gopiq stability loop gains: frequency, real, imaginary" > stability_loops.txt

setplot const
let cases = 0
let gcorner = vector(3)
let gcorner[0] = 0
let gcorner[1] = 32
let gcorner[2] = 63

let mixer = 0
while mixer < 2
  if mixer = 0
    alter vlo dc = 0
  else
    alter vlo dc = $vddval
  end

  * I first (its code does not change), then Q over the code corners
  let k = 0
  while k < 10
    if k = 0
      set vtp = vtpi
      set vtn = vtni
      set itp = itpi
      set itn = itni
      set op = opi
      set on = oni
      set fp = fpi
      set fn = fni
      set tia = i
      let g = 32
      let p = 32
    else
      set vtp = vtpq
      set vtn = vtnq
      set itp = itpq
      set itn = itnq
      set op = opq
      set on = onq
      set fp = fpq
      set fn = fnq
      set tia = q
      let g = gcorner[floor((k-1)/3)]
      let p = gcorner[k-1-3*floor((k-1)/3)]
    end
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

    if k = 0
      set cgcm = cgcmi
    else
      set cgcm = cgcmq
    end

    * DM loop by Tian: voltage, then current injection in antiphase
    alter $vtp acmag = 1
    alter $vtn acmag = 1
    alter $vtn acphase = 180
    ac dec 12 10k 3g
    set pv = $curplot
    alter $vtp acmag = 0
    alter $vtn acmag = 0
    alter $itp acmag = 1
    alter $itn acmag = 1
    alter $itn acphase = 180
    ac dec 12 10k 3g
    set pc = $curplot
    let tv = -({$pv}.v($op) - {$pv}.v($on))/({$pv}.v($fp) - {$pv}.v($fn))
    let y = -({$pc}.i($vtp) - {$pc}.i($vtn))
    let ti = -(y - 2)/y
    let loop = (tv*ti - 1)/(tv + ti + 2)
    echo "case mixer$&mixer tia_$tia g$&g p$&p dm" >> stability_loops.txt
    wrdata stability_loops.txt loop
    let cases = cases + 1

    * CM loop by Blackman: in-phase current injection, CMFB live then killed
    alter $itn acphase = 0
    ac dec 12 10k 3g
    set pl = $curplot
    alter $cgcm c = 1
    ac dec 12 10k 3g
    set pk = $curplot
    alter $cgcm c = 1e-18
    alter $itp acmag = 0
    alter $itn acmag = 0
    let loop = ({$pk}.v($op) + {$pk}.v($on))/({$pl}.v($op) + {$pl}.v($on)) - 1
    echo "case mixer$&mixer tia_$tia g$&g p$&p cm" >> stability_loops.txt
    wrdata stability_loops.txt loop
    let cases = cases + 1
    destroy $pv $pc $pl
    let k = k + 1
  end
  let mixer = mixer + 1
end

* closing count, so that a truncated record is caught
echo "end $&cases" >> stability_loops.txt
.endc
.end

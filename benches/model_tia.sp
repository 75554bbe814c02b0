gopiq model block run: TIA pair transfers over every trim code
* ==============================================================================
* model_tia.sp  AC transfers of the TIA pair at 1.01 MHz, all codes
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/gopiq_tia.spice

.param rsource = 266

vdd vdd 0 {vdd}
vss vss 0 0
irefa vdd irefa dc 10u
irefb vdd irefb dc 10u

* ------------------------------------------------------------------------------
* Two TIA pairs, Q/I feedback resistance 5% low (a) and 5% high (b)
* ------------------------------------------------------------------------------
* Both pairs share the codes, so one operating point serves both. Each pair
* has its own bias block, because the TIA bias inputs are currents.
xbiasa vdd vss irefa vcma ibia ibqa ibca gopiq_bias
xmbca ibca ibca vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb vdd vss irefb vcmb ibib ibqb ibcb gopiq_bias
xmbcb ibcb ibcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtiaia vdd vss bipa bina ipa ina vcma ibia hold vdd vss vss vss vss vss gopiq_tia
xtiaqa vdd vss bqpa bqna qpa qna vcma ibqa hold g5 g4 g3 g2 g1 g0 gopiq_tia
* bench error: Q feedback resistance 5% low, 19 Rt across each Q path
xelap bqpa qna vss sky130_fd_pr__res_high_po_0p35 l=56.44
xelan bqna qpa vss sky130_fd_pr__res_high_po_0p35 l=56.44
xptrima vdd vss ipa ina bqpa bqna p5 p4 p3 p2 p1 p0 gopiq_phasetrim
xtiaib vdd vss bipb binb ipb inb vcmb ibib hold vdd vss vss vss vss vss gopiq_tia
* bench error: Q/I feedback resistance 5% high, 20 Rt across each I path
xelbp bipb inb vss sky130_fd_pr__res_high_po_0p35 l=59.46
xelbn binb ipb vss sky130_fd_pr__res_high_po_0p35 l=59.46
xtiaqb vdd vss bqpb bqnb qpb qnb vcmb ibqb hold g5 g4 g3 g2 g1 g0 gopiq_tia
xptrimb vdd vss ipb inb bqpb bqnb p5 p4 p3 p2 p1 p0 gopiq_phasetrim

* sign detector load, 4 x 200 fF per output
xlipa ipa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlina ina vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqpa qpa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqna qna vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlipb ipb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlinb inb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqpb qpb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4
xlqnb qnb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7 m=4

* mixer baseband capacitors
xcbipa bipa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbina bina vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbqpa bqpa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbqna bqna vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbipb bipb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbinb binb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbqpb bqpb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xcbqnb bqnb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* ------------------------------------------------------------------------------
* Input drive through the mixer's averaged source, 4 Rtot
* ------------------------------------------------------------------------------
vsip srcip 0 dc {0.278*vdd} ac 0.5
vsin srcin 0 dc {0.278*vdd} ac 0.5 180
vsqp srcqp 0 dc {0.278*vdd} ac 0.5
vsqn srcqn 0 dc {0.278*vdd} ac 0.5 180
rsipa srcip bipa {rsource}
rsina srcin bina {rsource}
rsqpa srcqp bqpa {rsource}
rsqna srcqn bqna {rsource}
rsipb srcip bipb {rsource}
rsinb srcin binb {rsource}
rsqpb srcqp bqpb {rsource}
rsqnb srcqn bqnb {rsource}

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

* KLU: the same equations as Sparse 1.3. Every code's operating point
* failed its direct Newton try and fell back to gmin stepping; noopiter
* starts there, with the same transfers to 6 digits at tt_27C_1v80.
.options klu noopiter

.control
set num_threads=1
save v(ipa) v(ina) v(qpa) v(qna) v(ipb) v(inb) v(qpb) v(qnb) v(vdd)
op
let supply = v(vdd)
set vddval = "$&supply"
let offset_ia = v(ipa) - v(ina)
let offset_qa = v(qpa) - v(qna)
echo "dc $&offset_ia $&offset_qa"

* ------------------------------------------------------------------------------
* Gain codes at mid phase code, then phase codes at mid gain code
* ------------------------------------------------------------------------------
* The gain sweep drives Q alone and the phase sweep I alone. One line a code:
* sweep, code, then real and imaginary parts of the I and Q outputs of pair
* a and of pair b, in volts for 1 V of differential drive.
setplot const
let sweep = 0
while sweep < 2
  let code = 0
  while code < 64
    if sweep = 0
      let g = code
      let p = 32
    else
      let g = 32
      let p = code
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
    if sweep = 0
      alter vsip acmag = 0
      alter vsin acmag = 0
      alter vsqp acmag = 0.5
      alter vsqn acmag = 0.5
    else
      alter vsip acmag = 0.5
      alter vsin acmag = 0.5
      alter vsqp acmag = 0
      alter vsqn acmag = 0
    end
    ac lin 1 1.01meg 1.01meg
    let zia = v(ipa) - v(ina)
    let zqa = v(qpa) - v(qna)
    let zib = v(ipb) - v(inb)
    let zqb = v(qpb) - v(qnb)
    let ziar = real(zia)
    let ziai = imag(zia)
    let zqar = real(zqa)
    let zqai = imag(zqa)
    let zibr = real(zib)
    let zibi = imag(zib)
    let zqbr = real(zqb)
    let zqbi = imag(zqb)
    echo "tia $&sweep $&code $&ziar $&ziai $&zqar $&zqai $&zibr $&zibi $&zqbr $&zqbi"
    destroy $curplot
    let code = code + 1
  end
  let sweep = sweep + 1
end
rusage time
.endc
.end

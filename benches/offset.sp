gopiq_signdet, residual comparator offset by bisection of DC inputs
* ==============================================================================
* offset.sp  Residual offset of the four comparators after offset storage
* ==============================================================================
.param vcm = {0.278*vdd}
.param xi  = 0
.param xq  = 0

.include $ROOT/spice/gopiq_signdet.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iib ibias 0 10u

* ------------------------------------------------------------------------------
* DC inputs through the TIA output resistance
* ------------------------------------------------------------------------------
vip sip 0 {vcm+0.5*xi}
vin sin 0 {vcm-0.5*xi}
vqp sqp 0 {vcm+0.5*xq}
vqn sqn 0 {vcm-0.5*xq}
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* ------------------------------------------------------------------------------
* Clock, one sample at 60 ns, decided at 122.5 ns
* ------------------------------------------------------------------------------
vclk sclk 0 pulse({vdd} 0 60n 0.5n 0.5n 62n 125n)
rclk sclk clk 200

* ------------------------------------------------------------------------------
* Device under test and logic loads
* ------------------------------------------------------------------------------
xsd vdd 0 clk ibias ip in qp qn si sq ssum sdiff gopiq_signdet
xlpi lsi si    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlni lsi si    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpq lsq sq    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnq lsq sq    0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlps lss ssum  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlns lss ssum  0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlpd lsd sdiff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnd lsd sdiff 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* Two passes of two bisections each: the first moves I and Q apart, the second
* sets I = a + b and Q = a - b, so the sum comparator sees a and the diff
* comparator b. Every run starts from the track state, samples once, and
* writes each decision 10 ns after the next rising edge with the latch input
* 0.5 ns before it; gopiq.offset takes the offsets from that trace. The loop
* state lives in the const plot because every tran opens a new plot.
* KLU: the same equations as Sparse 1.3 (design notes, section 9.7)
.options klu

.control
set num_threads=1
save v(vdd) v(clk) v(si) v(sq) v(ssum) v(sdiff)
+ v(xsd.xcmpi.la) v(xsd.xcmpi.lb) v(xsd.xcmpq.la) v(xsd.xcmpq.lb)
+ v(xsd.xcmps.la) v(xsd.xcmps.lb) v(xsd.xcmpd.la) v(xsd.xcmpd.lb)

setplot const
let range = 8m
let steps = 9
echo "# channel input decision latch" > offset_trace.txt
let pass = 1
while pass <= 2
  let lo1 = -range
  let hi1 = range
  let lo2 = -range
  let hi2 = range
  let step = 0
  while step < steps
    let a = 0.5*(lo1 + hi1)
    let b = 0.5*(lo2 + hi2)
    if pass = 1
      let vxi = a
      let vxq = b
    else
      let vxi = a + b
      let vxq = a - b
    end
    alterparam xi = $&vxi
    alterparam xq = $&vxq
    reset
    tran 0.1n 135n 0 0.5n

    let vth = 0.5*v(vdd)[0]
    if pass = 1 and step = 0
      let vsup = v(vdd)[0]
      echo "# vdd $&vsup" >> offset_trace.txt
    end
    let tr = -1
    meas tran tr when v(clk)=$&vth rise=1 > /dev/null
    if tr < 0
      echo "meas_failed" >> offset_trace.txt
      break
    end
    let td = tr + 10n
    let tl = tr - 0.5n
    if pass = 1
      let l1 = v(xsd.xcmpi.la) - v(xsd.xcmpi.lb)
      let l2 = v(xsd.xcmpq.la) - v(xsd.xcmpq.lb)
      meas tran d1 find v(si) at=$&td > /dev/null
      meas tran d2 find v(sq) at=$&td > /dev/null
    else
      let l1 = v(xsd.xcmps.la) - v(xsd.xcmps.lb)
      let l2 = v(xsd.xcmpd.la) - v(xsd.xcmpd.lb)
      meas tran d1 find v(ssum)  at=$&td > /dev/null
      meas tran d2 find v(sdiff) at=$&td > /dev/null
    end
    meas tran e1 find l1 at=$&tl > /dev/null
    meas tran e2 find l2 at=$&tl > /dev/null
    if pass = 1
      echo "i $&a $&d1 $&e1" >> offset_trace.txt
      echo "q $&b $&d2 $&e2" >> offset_trace.txt
    else
      echo "sum $&a $&d1 $&e1" >> offset_trace.txt
      echo "diff $&b $&d2 $&e2" >> offset_trace.txt
    end

    if d1 > vth
      let const.hi1 = a
    else
      let const.lo1 = a
    end
    if d2 > vth
      let const.hi2 = b
    else
      let const.lo2 = b
    end
    destroy $curplot
    setplot const
    let step = step + 1
  end
  let pass = pass + 1
end
.endc
.end

lasar model parameters: offsets of the four comparators and their decision times

.param vdd_val={vdd}

vdd vdd 0 {vdd_val}
vss vss 0 0

* top plates reset to 0.9 v, released, then moved by the bottom plates
vcm cm 0 0.9
vrst rst 0 pwl(0 {vdd_val} 1.1n {vdd_val} 1.2n 0)
vstep step 0 pwl(0 0 1.3n 0 1.5n 1)
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
bbp1 botp1 0 v = 0.9 + v(d1) * v(step) / 2
bbn1 botn1 0 v = 0.9 - v(d1) * v(step) / 2
bbp2 botp2 0 v = 0.9 + v(d2) * v(step) / 2
bbn2 botn2 0 v = 0.9 - v(d2) * v(step) / 2
bbp3 botp3 0 v = 0.9 + v(d3) * v(step) / 2
bbn3 botn3 0 v = 0.9 - v(d3) * v(step) / 2
bbp4 botp4 0 v = 0.9 + v(d4) * v(step) / 2
bbn4 botn4 0 v = 0.9 - v(d4) * v(step) / 2

* clock from a logic buffer: a warm-up decision during reset, then the measured one
* The measured decision gets 2 ns, because near the trip point it takes well over 1 ns at ss.
vck ckin 0 pwl(0 0 0.3n 0 0.35n {vdd_val} 1.0n {vdd_val} 1.05n 0 2.2n 0 2.25n {vdd_val} 4.2n {vdd_val} 4.25n 0)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

* four slices, each comparator on its dac's capacitance with the load of its slice
.subckt slice vdd vss ck cm rst botp botn inp inn
xswp cm rst inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn cm rst inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp botp inp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcn botn inn sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcomp vdd vss ck inp inn outp outn rdy comparator
xload vdd vss outp outn rdy comparator_load
.ends
x1 vdd vss ck cm rst botp1 botn1 inp1 inn1 slice
x2 vdd vss ck cm rst botp2 botn2 inp2 inn2 slice
x3 vdd vss ck cm rst botp3 botn3 inp3 inn3 slice
x4 vdd vss ck cm rst botp4 botn4 inp4 inn4 slice

.control
save v(vdd) v(ck) v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(inp4) v(inn4)
+ v(x1.outp) v(x2.outp) v(x3.outp) v(x4.outp) v(x1.rdy) v(x2.rdy) v(x3.rdy) v(x4.rdy)
+ v(x1.xcomp.dp) v(x1.xcomp.dn)

* offsets of the four by bisection, all four at once
* vectors made before the first analysis stay visible from every later plot
* The sources are altered in place, because a reset reloads the models and costs seconds.
* compose would read a list of negative values as one difference
let low = vector(4) * 0 - 20e-3
let high = vector(4) * 0 + 20e-3
let below = vector(4) * 0
let above = vector(4) * 0
let seen0 = vector(4) * 0
let seen1 = vector(4) * 0
let offset_found = vector(4) * 0
let n = 0
while n < 8
  let mid = (low + high) / 2
  foreach k 1 2 3 4
    let drive = mid[$k - 1]
    alter vd$k dc = $&drive
  end
  tran 50p 4.3n
  meas tran tck when v(ck)=0.9 rise=2
  foreach k 1 2 3 4
    let i = $k - 1
    meas tran vp find v(inp$k) at=2.2n
    meas tran vn find v(inn$k) at=2.2n
    meas tran decision find v(x{$k}.outp) at=4.15n
    let input = vp - vn
    * a decision this close to balance can outlast the window, and then gives no point
    let rdy_peak = vecmax(v(x{$k}.rdy) * (time gt 2.2e-9))
    if rdy_peak gt 0.9
      meas tran trdy when v(x{$k}.rdy)=0.9 rise=1 from=2.2n
      let delay = trdy - tck
      echo "decision_point $k $&input $&delay"
    end
    if decision > v(vdd)[0] / 2
      let high[i] = mid[i]
      let above[i] = vp - vn
      let seen1[i] = 1
    else
      let low[i] = mid[i]
      let below[i] = vp - vn
      let seen0[i] = 1
    end
  end
  let n = n + 1
end
foreach k 1 2 3 4
  let i = $k - 1
  if seen0[i] * seen1[i] = 0
    echo "error: comparator $k never decided both ways within 20 mV"
  end
  let offset = (below[i] + above[i]) / 2
  echo "offset$k = $&offset"
end

* integration time of comparator 1 in the last step, until a first-stage drain is 0.4 V down
let dmin = (v(x1.xcomp.dp) + v(x1.xcomp.dn) - abs(v(x1.xcomp.dp) - v(x1.xcomp.dn))) / 2
let level = v(vdd)[0] - 0.4
meas tran tint when dmin=$&level fall=1 from=2.2n
let integration = tint - tck
echo "integration_time = $&integration"
shell sh $ROOT/benches/cputime.sh
.endc

.end

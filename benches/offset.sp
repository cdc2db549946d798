comparator input offset by bisection, dac capacitance as source

.param vdd_val={vdd}
.param vd=0

vdd vdd 0 {vdd_val}
vss vss 0 0

* top plates reset to 0.9 v, then released and moved by the bottom plates
vcm cm 0 0.9
vrst rst 0 pwl(0 {vdd_val} 2.2n {vdd_val} 2.3n 0)
xswp cm rst inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn cm rst inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbp botp 0 pwl(0 0.9 2.5n 0.9 2.7n {0.9+vd/2})
vbn botn 0 pwl(0 0.9 2.5n 0.9 2.7n {0.9-vd/2})
xcp botp inp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcn botn inn sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* clock from a logic buffer: a warm-up decision during reset, then the measured one
* The measured decision gets 2 ns because the drawn comparator takes about 1.5 ns at ss.
vck ckin 0 pwl(0 0 1n 0 1.05n {vdd_val} 2.1n {vdd_val} 2.15n 0 3.5n 0 3.55n {vdd_val} 5.5n {vdd_val} 5.55n 0)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

xdut vdd vss ck inp inn outp outn rdy comparator

* loads: sar_logic mux and selector inputs, or4 and selector inputs, wires
xlmux outn outp sel0 vss vss vdd vdd lmux sky130_fd_sc_hd__mux2_1
vsel0 sel0 0 0
xlsel outp vss vss vdd vdd lsel sky130_fd_sc_hd__inv_1
cwp outp 0 3f
cwn outn 0 1f
xlor rdy vss vss vss vss vss vdd vdd lor sky130_fd_sc_hd__or4_1
xlr1 rdy vss vss vdd vdd lr1 sky130_fd_sc_hd__inv_1
xlr2 rdy vss vss vdd vdd lr2 sky130_fd_sc_hd__inv_1
cwr rdy 0 5f

.save v(inp) v(inn) v(outp) v(rdy) v(ck)

.control
let lo = -20e-3
let hi = 20e-3
let vlo = 0
let vhi = 0
let seen1 = 0
let seen0 = 0
let n = 0
while n < 15
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 5p 5.6n
  meas tran vinp find v(inp) at=3.5n
  meas tran vinn find v(inn) at=3.5n
  let vin = vinp - vinn
  meas tran dec find v(outp) at=5.45n
  if dec > 0.9
    let hi = mid
    let vhi = vin
    let seen1 = 1
  else
    let lo = mid
    let vlo = vin
    let seen0 = 1
  end
  let n = n + 1
end
* both decisions must have been seen, or the offset lies outside the search range
if seen1 = 0
  echo "error: the comparator never decided 1"
else
  if seen0 = 0
    echo "error: the comparator never decided 0"
  else
    let offset_mv = 1000 * (vlo + vhi) / 2
    let bracket_mv = 1000 * abs(vhi - vlo)
    echo "offset_mv = $&offset_mv"
    echo "offset_bracket_mv = $&bracket_mv"
  end
end
shell sh $ROOT/benches/cputime.sh
.endc

.end

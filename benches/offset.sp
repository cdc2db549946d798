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
* The measured decision gets 2 ns, because near the trip point it takes well over the 0.9 ns of a
* 25 mV decision at ss.
vck ckin 0 pwl(0 0 1n 0 1.05n {vdd_val} 2.1n {vdd_val} 2.15n 0 3.5n 0 3.55n {vdd_val} 5.5n {vdd_val} 5.55n 0)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

xdut vdd vss ck inp inn outp outn rdy comparator

* loads: the sar_logic gates, selector inputs and wire that slice 1 puts on each output
xl_one rdy outp vss vss vss vss vdd vdd l_one sky130_fd_sc_hd__a22oi_2
xl_zero rdy outn vss vss vss vss vdd vdd l_zero sky130_fd_sc_hd__a22oi_1
xl_ready rdy vss vss vss vdd vss vss vdd vdd l_ready sky130_fd_sc_hd__o41ai_1
xl_odd rdy outn vss vss vss vss vss vdd vdd l_odd sky130_fd_sc_hd__a221oi_1
xl_dac1 rdy outn vss vss vdd vdd l_dac1 sky130_fd_sc_hd__nand2_1
xl_dac2 vdd rdy outn vss vss vss vss vdd vdd l_dac2 sky130_fd_sc_hd__a32oi_1
xl_dac3 vdd rdy outn vss vss vss vss vdd vdd l_dac3 sky130_fd_sc_hd__a32oi_1
xl_test rdy vss vdd vss vss vdd vdd l_test sky130_fd_sc_hd__o21a_1
xl_look3 rdy vss vdd vss vss vdd vdd l_look3 sky130_fd_sc_hd__o21a_1
xl_look5 rdy vss vdd vss vss vdd vdd l_look5 sky130_fd_sc_hd__o21a_1
xl_idle rdy vss vss vss vss vdd vdd l_idle sky130_fd_sc_hd__nor3_2
xl_trial1 rdy vss vss vss vss vdd vdd l_trial1 sky130_fd_sc_hd__o21ba_1
xl_trial3 rdy vss vss vss vss vdd vdd l_trial3 sky130_fd_sc_hd__o21ba_1
xl_selp selp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ selector gates on OUTPa
xl_seln selp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl_selrp selr rdy vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7 $ on RDYa and RDYx
xl_selrn selr rdy vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
cwp outp 0 12f
cwn outn 0 12f
cwr rdy 0 12f

.save v(inp) v(inn) v(outp) v(rdy) v(ck)

.control
let lo = -20e-3
let hi = 20e-3
let vlo = 0
let vhi = 0
let seen1 = 0
let seen0 = 0
let n = 0
while n < 12
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 50p 5.6n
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

comparator top-plate drift through a long precharge, dac capacitance as source

.param vdd_val={vdd}
.param vtopp=0.9
.param vtopn=0.9

vdd vdd 0 {vdd_val}
vss vss 0 0

* top plates set through transmission gates and released in precharge
vsetp setp 0 {vtopp}
vsetn setn 0 {vtopn}
vrst rst 0 pwl(0 {vdd_val} 2n {vdd_val} 3n 0)
vrstb rstb 0 pwl(0 0 2n 0 3n {vdd_val})
xswp_n setp rst inp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ settles the plate within the warm-up
xswp_p setp rstb inp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn_n setn rst inn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswn_p setn rstb inn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcp inp botp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcn inn botn sky130_fd_pr__cap_mim_m3_1 w=13 l=13
vbp botp 0 0.9
vbn botn 0 0.9
cwtopp inp vss 10f $ top plate grid and run, as in the dac
cwtopn inn vss 10f

* a warm-up decision on the held plates, then one on the floating plates and a 20 ns precharge
vck ckin 0 pwl(0 0 0.5n 0 0.55n {vdd_val} 1.2n {vdd_val} 1.25n 0 4n 0 4.05n {vdd_val} 5n {vdd_val} 5.05n 0)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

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

* Gear is used because the default trapezoidal rule leaves a charge error on the floating plates
* about as large as the drift itself.
.options method=gear

.save v(ck) v(inp) v(inn) v(xdut.tail) v(xdut.dp) v(xdut.dn)

.control
* drift is the change of a plate from 0.5 ns after the second CK fall, once the precharge edge
* has settled, to 20 ns after that fall
compose plates_p values 0.2 0.9 1.6 0.2 1.6
compose plates_n values 0.2 0.9 1.6 1.6 0.2
let worst = -1
let worst_diff = -1
let failed = 0
let k = 0
while k < 5
  let vp = plates_p[k]
  let vn = plates_n[k]
  alterparam vtopp = $&vp
  alterparam vtopn = $&vn
  reset
  tran 10p 25.6n
  meas tran vddm find v(ck) at=4.5n
  let half = vddm / 2
  let tfall = 0
  meas tran tfall when v(ck)=$&half fall=2
  if tfall < 4n
    let failed = 1
  end
  let tstart = tfall + 0.5n
  let tend = tfall + 20n
  meas tran p0 find v(inp) at=$&tstart
  meas tran n0 find v(inn) at=$&tstart
  meas tran p1 find v(inp) at=$&tend
  meas tran n1 find v(inn) at=$&tend
  let dp_mv = 1000 * (p1 - p0)
  let dn_mv = 1000 * (n1 - n0)
  let dd_mv = dp_mv - dn_mv
  echo "plates $&vp $&vn: inp moved $&dp_mv mV, inn $&dn_mv mV, difference $&dd_mv mV"
  let worst = max(worst, max(abs(dp_mv), abs(dn_mv)))
  let worst_diff = max(worst_diff, abs(dd_mv))
  let k = k + 1
end
if failed = 0
  let drift_mv = worst
  let drift_diff_mv = worst_diff
  echo "drift_mv = $&drift_mv"
  echo "drift_diff_mv = $&drift_diff_mv"
else
  echo "error: CK never fell"
end
shell sh $ROOT/benches/cputime.sh
.endc

.end

comparator decision time, energy, residual kickback and input capacitance

.param vdd_val={vdd}
.param vstep=26.5m
.param vfull=0.8

vdd vdd 0 {vdd_val}
vddc vddc 0 {vdd_val}
vss vss 0 0

* dac-like source: top plates reset to 0.9 v, released, then moved by the bottom plates
* +25 mV, -25 mV (flip), -25 mV (repeat), then full scale both ways
vcm cm 0 0.9
vrst rst 0 pwl(0 {vdd_val} 3.2n {vdd_val} 3.3n 0)
xswp cm rst inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn cm rst inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbp botp 0 pwl(0 0.9 3.5n 0.9 3.7n {0.9+vstep/2} 8.3n {0.9+vstep/2} 8.5n {0.9-vstep/2}
+ 16.3n {0.9-vstep/2} 16.5n {0.9+vfull/2} 20.3n {0.9+vfull/2} 20.5n {0.9-vfull/2})
vbn botn 0 pwl(0 0.9 3.5n 0.9 3.7n {0.9-vstep/2} 8.3n {0.9-vstep/2} 8.5n {0.9+vstep/2}
+ 16.3n {0.9+vstep/2} 16.5n {0.9-vfull/2} 20.3n {0.9-vfull/2} 20.5n {0.9+vfull/2})
xcp botp inp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcn botn inn sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* clock from a logic buffer, a warm-up decision during reset and then one decision every 4 ns
vck ckin 0 pulse(0 {vdd_val} 1n 50p 50p 1.95n 4n)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

xdut vddc vss ck inp inn outp outn rdy comparator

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

* input capacitance: a 20 mV step on one input of a second comparator, in precharge and after a decision
vcin cinp 0 pwl(0 0.9 4n 0.9 4.05n 0.92 6.5n 0.92 6.55n 0.9)
xcap vdd vss ck cinp cm cop con crdy comparator

.save v(vdd) v(ck) v(inp) v(inn) v(rdy) v(outp) i(vddc) i(vcin)

.control
tran 5p 25n
meas tran vddm find v(vdd) at=1n
let half = 0.5 * vddm

* each cycle from 50 ps before its CK edge to the next one, kickback read 1.25 ns into precharge
compose start values 4.95n 8.95n 12.95n 16.95n 20.95n
compose expect values 1 0 0 1 0
compose full values 0 0 0 1 1
let decision_ps = 0
let fullscale_ps = 0
let decision_vin_mv = 1e6
let fullscale_vin_mv = 1e6
let energy_fj = 0
let kickback_mv = 0
let decisions_ok = 1
let k = 0
while k < 5
  let ta = start[k]
  let tb = ta + 1.9n
  let tc = ta + 4n
  let tk = ta + 3.3n
  let tck = 0
  let trdy = 0
  meas tran tck when v(ck)=$&half rise=1 from=$&ta to=$&tb
  meas tran trdy when v(rdy)=$&half rise=1 from=$&tck to=$&tb
  meas tran dec find v(outp) at=$&tb
  meas tran q integ i(vddc) from=$&ta to=$&tc
  meas tran p0 find v(inp) at=$&ta
  meas tran n0 find v(inn) at=$&ta
  meas tran p1 find v(inp) at=$&tk
  meas tran n1 find v(inn) at=$&tk
  if (tck = 0) | (trdy = 0)
    let decisions_ok = 0
    echo "cycle $&k: RDY never rose"
  end
  if (dec > half) <> (expect[k] = 1)
    let decisions_ok = 0
    echo "cycle $&k: wrong decision"
  end
  let t_ps = 1e12 * (trdy - tck)
  let vin_mv = 1000 * abs(p0 - n0)
  let kick_mv = 1000 * abs((p1 - n1) - (p0 - n0))
  echo "cycle $&k: input $&vin_mv mV, decision $&t_ps ps, kickback $&kick_mv mV"
  if full[k] = 1
    let fullscale_ps = max(fullscale_ps, t_ps)
    let fullscale_vin_mv = min(fullscale_vin_mv, vin_mv)
  else
    let decision_ps = max(decision_ps, t_ps)
    let decision_vin_mv = min(decision_vin_mv, vin_mv)
    let kickback_mv = max(kickback_mv, kick_mv)
  end
  let energy_fj = max(energy_fj, -1e15 * vddm * q)
  let k = k + 1
end

* charge drawn by the capacitance probe
meas tran qpre integ i(vcin) from=3.95n to=4.45n
meas tran qeval integ i(vcin) from=6.45n to=6.95n
let input_cap_ff = 1e15 * abs(qpre) / 0.02
let input_cap_eval_ff = 1e15 * abs(qeval) / 0.02

echo "decision_ps = $&decision_ps"
echo "decision_vin_mv = $&decision_vin_mv"
echo "fullscale_decision_ps = $&fullscale_ps"
echo "fullscale_vin_mv = $&fullscale_vin_mv"
echo "energy_fj = $&energy_fj"
echo "kickback_mv = $&kickback_mv"
echo "input_cap_ff = $&input_cap_ff"
echo "input_cap_eval_ff = $&input_cap_eval_ff"
echo "comparator_decisions_ok = $&decisions_ok"
shell sh $ROOT/benches/cputime.sh
.endc

.end

comparator decision time, energy, residual kickback and input capacitance

.param vdd_val={vdd}
.param vstep=26.5m

vdd vdd 0 {vdd_val}
vddc vddc 0 {vdd_val}
vss vss 0 0

* dac-like source: top plates reset to 0.9 v, released, then moved by the bottom plates
vcm cm 0 0.9
vrst rst 0 pwl(0 {vdd_val} 2.2n {vdd_val} 2.3n 0)
xswp cm rst inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn cm rst inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbp botp 0 pwl(0 0.9 2.5n 0.9 2.7n {0.9+vstep/2} 6.5n {0.9+vstep/2} 6.7n {0.9-vstep/2})
vbn botn 0 pwl(0 0.9 2.5n 0.9 2.7n {0.9-vstep/2} 6.5n {0.9-vstep/2} 6.7n {0.9+vstep/2})
xcp botp inp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcn botn inn sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* warm-up during reset, then +25 mV, -25 mV (flip) and -25 mV (repeat)
* Each decision gets 2 ns because the drawn comparator takes about 1.5 ns at ss.
vck ckin 0 pwl(0 0 1n 0 1.05n {vdd_val} 1.6n {vdd_val} 1.65n 0
+ 3.5n 0 3.55n {vdd_val} 5.5n {vdd_val} 5.55n 0
+ 7.5n 0 7.55n {vdd_val} 9.5n {vdd_val} 9.55n 0
+ 11.5n 0 11.55n {vdd_val} 13.5n {vdd_val} 13.55n 0)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

xdut vddc vss ck inp inn outp outn rdy comparator

* loads: sar_logic mux and selector inputs, or4 and selector inputs, wires
xlmux vss outp vss vss vss vdd vdd lmux sky130_fd_sc_hd__mux2_1
xlsel outp vss vss vdd vdd lsel sky130_fd_sc_hd__inv_1
cwp outp 0 3f
cwn outn 0 2f
xlor rdy vss vss vss vss vss vdd vdd lor sky130_fd_sc_hd__or4_1
xlr1 rdy vss vss vdd vdd lr1 sky130_fd_sc_hd__inv_1
xlr2 rdy vss vss vdd vdd lr2 sky130_fd_sc_hd__inv_1
cwr rdy 0 5f

* input capacitance: a 20 mV step on one input of a second comparator, in precharge and after a decision
vcin cinp 0 pwl(0 0.9 7n 0.9 7.05n 0.92 9.35n 0.92 9.4n 0.9)
xcap vdd vss ck cinp cm cop con crdy comparator

.save v(ck) v(inp) v(inn) v(rdy) v(outp) i(vddc) i(vcin)

.control
tran 5p 16n
meas tran vdd find v(ck) at=1.4n
let half = 0.5 * vdd

* decision and energy per cycle
meas tran tcka when v(ck)=$&half rise=2
meas tran tckb when v(ck)=$&half rise=3
meas tran tckc when v(ck)=$&half rise=4
meas tran tra when v(rdy)=$&half rise=1 from=3.4n to=5.5n
meas tran trb when v(rdy)=$&half rise=1 from=7.4n to=9.5n
meas tran trc when v(rdy)=$&half rise=1 from=11.4n to=13.5n
meas tran qa integ i(vddc) from=3.4n to=7.4n
meas tran qb integ i(vddc) from=7.4n to=11.4n
meas tran qc integ i(vddc) from=11.4n to=15.4n
meas tran da find v(outp) at=5.45n
meas tran db find v(outp) at=9.45n
meas tran dc find v(outp) at=13.45n

* input before each cycle and after its precharge
meas tran pa0 find v(inp) at=3.45n
meas tran na0 find v(inn) at=3.45n
meas tran pa1 find v(inp) at=6.45n
meas tran na1 find v(inn) at=6.45n
meas tran pb0 find v(inp) at=7.45n
meas tran nb0 find v(inn) at=7.45n
meas tran pb1 find v(inp) at=11.45n
meas tran nb1 find v(inn) at=11.45n
meas tran pc1 find v(inp) at=15.45n
meas tran nc1 find v(inn) at=15.45n

* charge drawn by the capacitance probe
meas tran qpre integ i(vcin) from=6.95n to=7.45n
meas tran qeval integ i(vcin) from=9.3n to=9.5n

let va = pa0 - na0
let vb = pb0 - nb0
let decision_ps = 1e12 * max(vecmax(tra - tcka), vecmax(trb - tckb))
let decision_vin_mv = 1000 * min(abs(va), abs(vb))
let energy_fj = -1e15 * vdd * max(vecmax(qa), max(vecmax(qb), vecmax(qc)))
let ka = (pa1 - na1) - va
let kb = (pb1 - nb1) - vb
let kc = (pc1 - nc1) - vb
let kickback_mv = 1000 * max(abs(ka), max(abs(kb), abs(kc)))
let input_cap_ff = 1e15 * abs(qpre) / 0.02
let input_cap_eval_ff = 1e15 * abs(qeval) / 0.02
let decisions_ok = (da gt half) * (db lt half) * (dc lt half)
echo "decision_ps = $&decision_ps"
echo "decision_vin_mv = $&decision_vin_mv"
echo "energy_fj = $&energy_fj"
echo "kickback_mv = $&kickback_mv"
echo "input_cap_ff = $&input_cap_ff"
echo "input_cap_eval_ff = $&input_cap_eval_ff"
echo "comparator_decisions_ok = $&decisions_ok"
shell sh $ROOT/benches/cputime.sh
.endc

.end

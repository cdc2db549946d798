lasar model parameters: selector delay in normal mode and the settle delay of test mode

.param vdd_val={vdd}

vsupply vdd_src 0 {vdd_val}
rsupply vdd_src vdd 1
vss vss 0 0

* deciding pair: slice a decides 0 once in track, then 1, 1, 0, one decision every 4 ns
* The input of 25 mV lies well outside any offset of a mismatch run.
* Slice b decides once in track so that OUTPb is defined, and then stays in precharge.
* The fired slice must have precharged and dropped its RDY before the next decision, which
* takes up to 1.6 ns at ss, so decisions are further apart than in a conversion.
vpa inpa 0 pwl(0 0.875 2.0n 0.875 2.05n 0.925 10.5n 0.925 10.55n 0.875 18.5n 0.875 18.55n 0.925)
vna inna 0 0.9
vpb inpb 0 0.905
vnb innb 0 0.895
vcka cka_in 0 pulse(0 {vdd_val} 0.5n 50p 50p 0.75n 4n)
vckb ckb_in 0 pwl(0 0 0.5n 0 0.55n {vdd_val} 1.3n {vdd_val} 1.35n 0)
xcka1 cka_in vss vss vdd vdd cka_b sky130_fd_sc_hd__inv_2
xcka2 cka_b vss vss vdd vdd cka sky130_fd_sc_hd__inv_4
xckb1 ckb_in vss vss vdd vdd ckb_b sky130_fd_sc_hd__inv_2
xckb2 ckb_b vss vss vdd vdd ckb sky130_fd_sc_hd__inv_4
xa vdd vss cka inpa inna outpa outna rdya comparator
xb vdd vss ckb inpb innb outpb outnb rdyb comparator

* track until 3 ns, then normal mode
vclk clk_src 0 pulse({vdd_val} 0 3n 100p 100p 24n 60n)
rclk clk_src clk 50
vlow low 0 0
rtsb low tsb 50

* test mode from 14 ns on slice x, START held from 15 to 26 ns as sar_logic holds it through a conversion
vtest test_src 0 pwl(0 0 14n 0 14.1n {vdd_val})
rtest test_src test 50
rtsa test_src tsa 50
vstart start_src 0 pwl(0 0 15n 0 15.1n {vdd_val} 26n {vdd_val} 26.1n 0)
rstart start_src start 50
vstop stop_src 0 pwl(0 0 26.5n 0 26.6n {vdd_val})
rstop stop_src stop 50

xsel vdd vss clk rdya rdyb outpa outpb rdyx rdyy start stop test tsa tsb ckx cky clksel

* fired slices, each RDY returned to the selector
vpx inpx 0 0.905
vnx innx 0 0.895
xx vdd vss ckx inpx innx outpx outnx rdyx comparator
xy vdd vss cky inpx innx outpy outny rdyy comparator

* CK wiring inside the drawn comparator, which this schematic comparator lacks
cwirex ckx vss 4.5f
cwirey cky vss 4.5f

.control
tran 50p 27n
let half = v(vdd)[0] / 2

* normal mode: the deciding slice's RDY to the fired clock, three decisions
let total = 0
let count = 0
compose fires_x values 1 1 0
let k = 0
while k < 3
  let rise = k + 2
  meas tran t_rdy when v(rdya)=$&half rise=$&rise
  if fires_x[k] = 1
    meas tran t_ck when v(ckx)=$&half rise=1 td=$&t_rdy
  else
    meas tran t_ck when v(cky)=$&half rise=1 td=$&t_rdy
  end
  let total = total + t_ck - t_rdy
  let count = count + 1
  let k = k + 1
end
let selector_delay = total / count
echo "selector_delay = $&selector_delay"

* test mode: slice x's RDY to its own next clock, two refirings
let total = 0
let k = 1
while k < 3
  meas tran t_rdy when v(rdyx)=$&half rise=$&k td=15n
  meas tran t_ck when v(ckx)=$&half rise=1 td=$&t_rdy
  let total = total + t_ck - t_rdy
  let k = k + 1
end
let settle_delay = total / 2
echo "settle_delay = $&settle_delay"
shell sh $ROOT/benches/cputime.sh
.endc

.end

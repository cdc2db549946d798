clock selector delay from the deciding slice's RDY to the clock of the slice that it fires

.param vdd_val={vdd}

vsupply vdd_src 0 {vdd_val}
rsupply vdd_src vdd 1
vss vss 0 0

* deciding pair: slice a decides 0 once in track, then 1, 1, 0, 0, 1, one decision every 4 ns
* Slice b decides once in track so that OUTPb is defined, and then stays in precharge.
* The fired slice must have precharged and dropped its RDY before the next decision, which
* takes up to 1.6 ns at ss, so decisions are further apart than in a conversion.
vpa inpa 0 pwl(0 0.895 2.0n 0.895 2.05n 0.905 10.5n 0.905 10.55n 0.895 18.5n 0.895 18.55n 0.905)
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

* track until 3 ns, normal mode, no start or stop
vclk clk_src 0 pulse({vdd_val} 0 3n 100p 100p 30n 60n)
rclk clk_src clk 50
vlow low 0 0
rstart low start 50
rstop low stop 50
rtest low test 50
rtsa low tsa 50
rtsb low tsb 50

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
tran 10p 23n
wrdata clkseldelay.txt v(clk) v(cka) v(outpa) v(rdya) v(rdyb) v(ckx) v(cky) v(rdyx) v(rdyy)

* one window per decision: the fired clock must rise within it and the other must stay low
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] - low
compose fires_x values 1 1 0 0 1
let worst = 0
let slowest_edge = 0
let narrowest = 1
let errors = 0
let k = 0
while k < 5
  let rise = k + 2
  let t_rdy = -1
  let t_ck = -1
  let t_set = -1
  let t_clear = -1
  let t_10 = -1
  let t_90 = -1
  meas tran t_rdy when v(rdya)=$&half rise=$&rise
  let t_end = t_rdy + 3e-9
  if fires_x[k] = 1
    meas tran t_ck when v(ckx)=$&half rise=1 td=$&t_rdy
    meas tran t_10 when v(ckx)=$&low rise=1 td=$&t_rdy
    meas tran t_90 when v(ckx)=$&high rise=1 td=$&t_rdy
    meas tran v_other max v(cky) from=$&t_rdy to=$&t_end
    meas tran t_set when v(xsel.setx_n)=$&half fall=1 td=$&t_rdy
    meas tran t_clear when v(xsel.setx_n)=$&half rise=1 td=$&t_set
    meas tran v_set min v(xsel.setx_n) from=$&t_set to=$&t_clear
  else
    meas tran t_ck when v(cky)=$&half rise=1 td=$&t_rdy
    meas tran t_10 when v(cky)=$&low rise=1 td=$&t_rdy
    meas tran t_90 when v(cky)=$&high rise=1 td=$&t_rdy
    meas tran v_other max v(ckx) from=$&t_rdy to=$&t_end
    meas tran t_set when v(xsel.sety_n)=$&half fall=1 td=$&t_rdy
    meas tran t_clear when v(xsel.sety_n)=$&half rise=1 td=$&t_set
    meas tran v_set min v(xsel.sety_n) from=$&t_set to=$&t_clear
  end
  let delay = t_ck - t_rdy
  if t_rdy < 0 | delay < 0 | delay > 3e-9 | v_other > half | t_10 < t_rdy | t_90 < t_ck
    echo "decision $&rise: wrong, missing or partial clock"
    let errors = errors + 1
  end
  * a set pulse that does not reach the low rail is not counted as a pulse
  if t_set < t_rdy | t_clear < t_set | v_set > low
    echo "decision $&rise: set pulse missing or short of full swing"
    let errors = errors + 1
  end
  if delay > worst
    let worst = delay
  end
  if t_90 - t_10 > slowest_edge
    let slowest_edge = t_90 - t_10
  end
  if t_clear - t_set < narrowest
    let narrowest = t_clear - t_set
  end
  let k = k + 1
end

* no figure unless every decision fired its own slice once
if errors = 0
  let selector_delay_ps = worst * 1e12
  let ck_rise_ps = slowest_edge * 1e12
  let set_pulse_ps = narrowest * 1e12
  print selector_delay_ps ck_rise_ps set_pulse_ps
end
shell sh $ROOT/benches/cputime.sh
.endc

.end

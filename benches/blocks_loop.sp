lasar model parameters: start delay, analog loop and reference droop of the d1 = 0 step

* sampler, references, four dacs and sar_logic in normal mode, as in the core. Comparator 1's
* decision d1 = 0 comes from a source through an output's resistance, and the comparators
* stay in precharge as the top-plate load.
vclk clk_src 0 pulse({vdd} 0 3n 100p 100p 18.65n 25n)
rclk clk_src clk 50
vinp_src vinp_src 0 0.75
vinn_src vinn_src 0 1.05
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xsampler vdd 0 clk vinp vinn topp1 topp2 topp3 topp4 topn1 topn2 topn3 topn4 sampler
xrefcap vrefp vrefn 0 refcap

* d1 = 0: OUTN1 held high from the previous decision, RDY1 rising at 4.75 ns
vrdy rdy_src 0 pwl(0 0 4.75n 0 4.81n {vdd} 5.75n {vdd} 5.81n 0)
rrdy rdy_src rdy1 1.5k
crdy rdy1 0 12f
vhigh high 0 {vdd}
rn1 high n1 1.5k
cn1 n1 0 12f

xlogic vdd 0 clk 0 0 0 0 n1 high high high rdy1 0 0 0 0 0 0 0 0
+ b1_5 b1_4 b1_3 b1_2 b1_1 b1_0 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0
+ b3_5 b3_4 b3_3 b3_2 b3_1 b3_0 b4_5 b4_4 b4_3 b4_2 b4_1 b4_0
+ q5 q4 q3 q2 q1 q0 done stop start startb stopb sar_logic
cstart start 0 8f
cstartb startb 0 8f

xdac1 vdd 0 vrefp vrefn topp1 topn1 b1_5 b1_4 b1_3 b1_2 b1_1 b1_0 cdac
xdac2 vdd 0 vrefp vrefn topp2 topn2 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0 cdac
xdac3 vdd 0 vrefp vrefn topp3 topn3 b3_5 b3_4 b3_3 b3_2 b3_1 b3_0 cdac
xdac4 vdd 0 vrefp vrefn topp4 topn4 b4_5 b4_4 b4_3 b4_2 b4_1 b4_0 cdac
xcomp1 vdd 0 0 topp1 topn1 outp1 outn1 rdyc1 comparator
xcomp2 vdd 0 0 topp2 topn2 outp2 outn2 rdyc2 comparator
xcomp3 vdd 0 0 topp3 topn3 outp3 outn3 rdyc3 comparator
xcomp4 vdd 0 0 topp4 topn4 outp4 outn4 rdyc4 comparator

.control
save vdd clk start rdy1 vrefp vrefn topp1 topn1 topp2 topn2 topp3 topn3 topp4 topn4
tran 50p 11n
let half = v(vdd)[0] / 2

* start delay from the clock's fall
meas tran t_clk when v(clk)=$&half fall=1
meas tran t_start when v(start)=$&half rise=1
let start_delay = t_start - t_clk
echo "start_delay = $&start_delay"

* analog loop: RDY1 to the last residue of dacs 1 to 3 within 6.25 mV of its value at 10.5 ns
meas tran t_rdy when v(rdy1)=$&half rise=1
let loop_delay = 0
foreach k 1 2 3
  let residue = v(topp{$k}) - v(topn{$k})
  meas tran final find residue at=10.5n
  let late = (abs(residue - final) gt 6.25m) * (time gt t_rdy)
  let settled = vecmax(time * late) - t_rdy
  if settled > loop_delay
    let loop_delay = settled
  end
end
echo "loop_delay = $&loop_delay"

* droop of the reference span after RDY1 and its recovery to 1/e
let span = v(vrefp) - v(vrefn)
meas tran before find span at=$&t_rdy
meas tran lowest min span from=$&t_rdy to=10n
let at_lowest = (span le lowest + 1u) * (time gt t_rdy)
let t_lowest = vecmin(time + 1 - at_lowest)
meas tran final_span find span at=10.5n
let droop = before - lowest
let mark = final_span - (final_span - lowest) / 2.718
meas tran t_back when span=$&mark rise=1 td=$&t_lowest
let droop_tau = t_back - t_lowest
echo "droop = $&droop"
echo "droop_tau = $&droop_tau"
shell sh $ROOT/benches/cputime.sh
.endc

.end

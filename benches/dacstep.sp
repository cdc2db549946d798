lasar dac msb step, sampler on-resistance and track settling

* supplies and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vrefp_src vrefp_src 0 1.35
rrefp vrefp_src vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_src 0 0.45
rrefn vrefn_src vrefn_l 10
lrefn vrefn_l vrefn 1n
xrefcap vrefp vrefn 0 refcap

* clock through 50 ohm, track from 1 ns and 26 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 6.15n 25n)
rclk clk_src clk 50

* input at +full scale for the first sample and -full scale for the second
vinp_src vinp_src 0 pwl(0 1.3 15n 1.3 15.1n 0.5)
vinn_src vinn_src 0 pwl(0 0.5 15n 0.5 15.1n 1.3)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* injection for the on-resistance, late in the second track phase
iinjp 0 topp1 pwl(0 0 30n 0 30.05n 50u 31.6n 50u 31.65n 0)
iinjn 0 topn1 pwl(0 0 30n 0 30.05n 50u 31.6n 50u 31.65n 0)

xsampler vdd 0 clk vinp vinn topp1 topp2 topp3 topp4 topn1 topn2 topn3 topn4 sampler

* dac 1 bits from logic cells, msb dropped at 34 ns
vb5 b5_src 0 pwl(0 {vdd} 34n {vdd} 34.05n 0)
xmux5 b5_src 0 0 0 0 vdd vdd b5 sky130_fd_sc_hd__mux2_1
xmux4 0 0 0 0 0 vdd vdd b4 sky130_fd_sc_hd__mux2_1
xmux3 0 0 0 0 0 vdd vdd b3 sky130_fd_sc_hd__mux2_1
xmux2 0 0 0 0 0 vdd vdd b2 sky130_fd_sc_hd__mux2_1
xmux1 0 0 0 0 0 vdd vdd b1 sky130_fd_sc_hd__mux2_1
xmux0 0 0 0 0 0 vdd vdd b0 sky130_fd_sc_hd__mux2_1
xdac1 vdd 0 vrefp vrefn topp1 topn1 b5 b4 b3 b2 b1 b0 cdac

* the other dacs stay at the track code
xdac2 vdd 0 vrefp vrefn topp2 topn2 vdd 0 0 0 0 0 cdac
xdac3 vdd 0 vrefp vrefn topp3 topn3 vdd 0 0 0 0 0 cdac
xdac4 vdd 0 vrefp vrefn topp4 topn4 vdd 0 0 0 0 0 cdac

* comparators held in precharge as the top-plate load
xcomp1 vdd 0 0 topp1 topn1 outp1 outn1 rdy1 comparator
xcomp2 vdd 0 0 topp2 topn2 outp2 outn2 rdy2 comparator
xcomp3 vdd 0 0 topp3 topn3 outp3 outn3 rdy3 comparator
xcomp4 vdd 0 0 topp4 topn4 outp4 outn4 rdy4 comparator

.control
save vdd clk vinp vinn topp1 topn1 b5 xdac1.botp5 xdac1.botn5
tran 10p 48n

* track settling to 3 mV after a full-scale input step
let clkrise = 26n + 0.1n * 0.5
let track = (time gt 26n) * (time lt 29.9n)
let trackbad = abs(v(topp1) - v(topn1) + 0.8) gt 3m
let track_settle_ps = (vecmax(time * track * trackbad) - clkrise) * 1e12
echo "track_settle_ps = $&track_settle_ps"

* msb step, from the driver input crossing to 6.25 mV of the final residue
let before = (time gt 33n) * (time lt 33.9n)
let after = (time gt 44n) * (time lt 47.9n)
let vd = v(topp1) - v(topn1)
let vdfinal = mean(vd * after) / mean(after)
let step = (time gt 34n) * (time lt 48n)
let stepbad = abs(vd - vdfinal) gt 6.25m
let b5fall = vecmin(time + 1 * (v(b5) gt 0.5 * v(vdd)) + 1 * (time lt 34n))
let settle_ps = (vecmax(time * step * stepbad) - b5fall) * 1e12
echo "settle_ps = $&settle_ps"

* top-plate parasitic from the msb step against its 32 of 64 units
let dtop = vdfinal - mean(vd * before) / mean(before)
let vbd = v(xdac1.botp5) - v(xdac1.botn5)
let dbot = mean(vbd * after) / mean(after) - mean(vbd * before) / mean(before)
let parasitic_pct = 100 * (0.5 * dbot / dtop - 1)
echo "parasitic_pct = $&parasitic_pct"

* on-resistance at the low input (p side, 0.5 V) and the high one (n side, 1.3 V)
let quiet = (time gt 29.4n) * (time lt 29.95n)
let inject = (time gt 31.1n) * (time lt 31.55n)
let dropp = v(topp1) - v(vinp)
let dropn = v(topn1) - v(vinn)
let ronp = (mean(dropp * inject) / mean(inject) - mean(dropp * quiet) / mean(quiet)) / 50u
let ronn = (mean(dropn * inject) / mean(inject) - mean(dropn * quiet) / mean(quiet)) / 50u
let ron_ohm = (ronp + ronn + abs(ronp - ronn)) / 2
echo "ron_ohm = $&ron_ohm"
shell sh $ROOT/benches/cputime.sh
.endc

.end

lasar sampler device voltages with full-scale input jumps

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

* clock through 50 ohm, track phases from 5 ns every 25 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 6.15n 25n)
rclk clk_src clk 50

* +full scale and -full scale on successive samples, switched in mid hold
vinp_src vinp_src 0 pulse(0.5 1.3 15n 100p 100p 24.9n 50n)
vinn_src vinn_src 0 pulse(1.3 0.5 15n 100p 100p 24.9n 50n)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

xsampler vdd 0 clk vinp vinn topp1 topp2 topp3 topp4 topn1 topn2 topn3 topn4 sampler

* loads held at the track code, comparators in precharge
xdac1 vdd 0 vrefp vrefn topp1 topn1 vdd 0 0 0 0 0 cdac
xdac2 vdd 0 vrefp vrefn topp2 topn2 vdd 0 0 0 0 0 cdac
xdac3 vdd 0 vrefp vrefn topp3 topn3 vdd 0 0 0 0 0 cdac
xdac4 vdd 0 vrefp vrefn topp4 topn4 vdd 0 0 0 0 0 cdac
xcomp1 vdd 0 0 topp1 topn1 outp1 outn1 rdy1 comparator
xcomp2 vdd 0 0 topp2 topn2 outp2 outn2 rdy2 comparator
xcomp3 vdd 0 0 topp3 topn3 outp3 outn3 rdy3 comparator
xcomp4 vdd 0 0 topp4 topn4 outp4 outn4 rdy4 comparator

.control
save clk topn1 topn2 topn3 topn4 topp1 topp2 topp3 topp4 vdd vinn vinp xsampler.boothin xsampler.boothip xsampler.bootlon xsampler.bootlop xsampler.clkb xsampler.clkbd xsampler.clkd xsampler.gaten xsampler.gatep xsampler.passn xsampler.passp xsampler.pulln xsampler.pullp xsampler.pumpa xsampler.pumpb
tran 10p 112n

* worst gate-source and gate-drain voltage of every sampler device
* the first cycle is left out because it starts from the operating point, not from a supply ramp
define larger(x, y) (x + y + abs(x - y)) / 2
let window = time gt 25n
let worst = 0
let worst = larger(worst, vecmax(abs(v(clk) - v(vdd)) * window))
let worst = larger(worst, vecmax(abs(v(clk) - v(xsampler.clkb)) * window))
let worst = larger(worst, vecmax(abs(v(clk) - 0) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkb) - v(vdd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkb) - v(xsampler.clkd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkb) - 0) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkd) - v(vdd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkd) - v(xsampler.clkbd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkd) - 0) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpb) - v(vdd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpb) - v(xsampler.pumpa)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpa) - v(vdd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpa) - v(xsampler.clkb)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpb) - v(xsampler.clkd)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.boothip) - v(xsampler.bootlop)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpa) - v(xsampler.boothip)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.passp) - v(xsampler.boothip)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.passp) - v(xsampler.gatep)) * window))
let worst = larger(worst, vecmax(abs(v(clk) - v(xsampler.passp)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gatep) - v(xsampler.bootlop)) * window))
let worst = larger(worst, vecmax(abs(v(clk) - v(xsampler.bootlop)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gatep) - v(vinp)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkbd) - 0) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkbd) - v(xsampler.bootlop)) * window))
let worst = larger(worst, vecmax(abs(v(vdd) - v(xsampler.pullp)) * window))
let worst = larger(worst, vecmax(abs(v(vdd) - v(xsampler.gatep)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkb) - v(xsampler.pullp)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gatep) - v(topp1)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gatep) - v(topp2)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gatep) - v(topp3)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gatep) - v(topp4)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.boothin) - v(xsampler.bootlon)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.pumpa) - v(xsampler.boothin)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.passn) - v(xsampler.boothin)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.passn) - v(xsampler.gaten)) * window))
let worst = larger(worst, vecmax(abs(v(clk) - v(xsampler.passn)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gaten) - v(xsampler.bootlon)) * window))
let worst = larger(worst, vecmax(abs(v(clk) - v(xsampler.bootlon)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gaten) - v(vinn)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkbd) - v(xsampler.bootlon)) * window))
let worst = larger(worst, vecmax(abs(v(vdd) - v(xsampler.pulln)) * window))
let worst = larger(worst, vecmax(abs(v(vdd) - v(xsampler.gaten)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.clkb) - v(xsampler.pulln)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gaten) - v(topn1)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gaten) - v(topn2)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gaten) - v(topn3)) * window))
let worst = larger(worst, vecmax(abs(v(xsampler.gaten) - v(topn4)) * window))
let device_v_max = worst
echo "device_v_max = $&device_v_max"
shell sh $ROOT/benches/cputime.sh
.endc

.end

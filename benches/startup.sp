lasar bootstrap start-up from a supply ramp

* supply ramped over 200 ns, references already present
vsupply vdd_src 0 pwl(0 0 200n {vdd})
rsupply vdd_src vdd 1
vrefp_src vrefp_src 0 1.35
rrefp vrefp_src vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_src 0 0.45
rrefn vrefn_src vrefn_l 10
lrefn vrefn_l vrefn 1n
xrefcap vrefp vrefn 0 refcap

* clock at 40 MS/s through 50 ohm, its swing following the supply as a driver on vdd would
vclk_unit clk_unit 0 pulse(0 1 5n 100p 100p 6.15n 25n)
bclk clk_src 0 v = v(vdd_src) * v(clk_unit)
rclk clk_src clk 50

* inputs at the common mode
vin_src vin_src 0 0.9
rinp vin_src vinp 50
rinn vin_src vinn 50

xsampler vdd 0 clk vinp vinn topp1 topp2 topp3 topp4 topn1 topn2 topn3 topn4 sampler
xdac1 vdd 0 vrefp vrefn topp1 topn1 vdd 0 0 0 0 0 cdac
xdac2 vdd 0 vrefp vrefn topp2 topn2 vdd 0 0 0 0 0 cdac
xdac3 vdd 0 vrefp vrefn topp3 topn3 vdd 0 0 0 0 0 cdac
xdac4 vdd 0 vrefp vrefn topp4 topn4 vdd 0 0 0 0 0 cdac

.control
save vdd clk vinp vinn xsampler.gatep xsampler.gaten
tran 50p 387n

* gate drive at the end of each track phase after the supply is up (99% at 198 ns)
* track phase k starts at 5 ns + 25 ns * k, the first one after the ramp is k = 8
let drivep = v(xsampler.gatep) - v(vinp)
let driven = v(xsampler.gaten) - v(vinn)
let first = 8
let last = 15
let drives = vector(2 * (last - first + 1))
let k = first
while k le last
  let window = (time gt (5n + 25n * k + 5.6n)) * (time lt (5n + 25n * k + 6.1n))
  let drives[2 * (k - first)] = mean(drivep * window) / mean(window)
  let drives[2 * (k - first) + 1] = mean(driven * window) / mean(window)
  let k = k + 1
end
let steadyp = drives[2 * (last - first)]
let steadyn = drives[2 * (last - first) + 1]

* boost_cycles counts track phases after the ramp up to the first one that stays within 2% on both sides
let boost_cycles = last - first + 1
let settled = 1
let k = last
while k ge first
  let errp = abs(drives[2 * (k - first)] / steadyp - 1)
  let errn = abs(drives[2 * (k - first) + 1] / steadyn - 1)
  if (errp lt 0.02) & (errn lt 0.02) & (settled eq 1)
    let boost_cycles = k - first + 1
  else
    let settled = 0
  end
  let k = k - 1
end
echo "boost_cycles = $&boost_cycles"
shell sh $ROOT/benches/cputime.sh
.endc

.end

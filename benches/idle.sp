lasar idle current with CLK held in track after two conversions

* The latches are first set by real conversions, because an operating point can leave them
* metastable.
.include $ROOT/cells/lasar_core.spice
.include $ROOT/benches/supplies.inc

* two conversions at 40 MS/s, then track from 50 ns on
vclk clk_src 0 pwl(0 {vdd} 6.25n {vdd} 6.35n 0 25n 0 25.1n {vdd} 31.25n {vdd} 31.35n 0 50n 0 50.1n {vdd})
rclk clk_src clk 50
vinp_src vinp_src 0 0.95
rvinp vinp_src vinp 50
vinn_src vinn_src 0 0.85
rvinn vinn_src vinn 50

xcore vdd 0 vinp vinn vrefp vrefn clk d5 d4 d3 d2 d1 d0 done 0 0 0 0 0 lasar_core
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f

.control
save v(vdd_src) v(vrefp_src) v(vrefn_src) i(vsupply) i(vrefp_src) i(vrefn_src) v(clk) v(done)
tran 0.5n 90n

* mean currents over the last 20 ns, drawn from each source
meas tran idd avg i(vsupply) from=70n to=90n
meas tran irefp avg i(vrefp_src) from=70n to=90n
meas tran irefn avg i(vrefn_src) from=70n to=90n
let idle_vdd_ua = -1e6 * idd
let idle_vrefp_ua = -1e6 * irefp
let idle_vrefn_ua = -1e6 * irefn
echo "idle_vdd_ua = $&idle_vdd_ua"
echo "idle_vrefp_ua = $&idle_vrefp_ua"
echo "idle_vrefn_ua = $&idle_vrefn_ua"
shell sh $ROOT/benches/cputime.sh
.endc

.end

lasar convert at 40 MS/s
.include cells/lasar_core.spice
.include benches/supplies.inc

* clock through 50 ohm, 25% high, 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 6.15n 25n)
rclk clk_src clk 50

* dc inputs at code centres, changed at the start of each track phase
vinp_src vinp_src 0 pwl(
+ 0 0.50625
+ 25n 0.50625 25.1n 1.29375
+ 50n 1.29375 50.1n 0.55625
+ 75n 0.55625 75.1n 1.24375
+ 100n 1.24375 100.1n 0.60625
+ 125n 0.60625 125.1n 1.19375
+ 150n 1.19375 150.1n 0.66875
+ 175n 0.66875 175.1n 1.13125
+ 200n 1.13125 200.1n 0.71875
+ 225n 0.71875 225.1n 1.08125
+ 250n 1.08125 250.1n 0.76875
+ 275n 0.76875 275.1n 1.03125
+ 300n 1.03125 300.1n 0.81875
+ 325n 0.81875 325.1n 0.98125
+ 350n 0.98125 350.1n 0.86875
+ 375n 0.86875 375.1n 0.93125
+ )
vinn_src vinn_src 0 pwl(
+ 0 1.29375
+ 25n 1.29375 25.1n 0.50625
+ 50n 0.50625 50.1n 1.24375
+ 75n 1.24375 75.1n 0.55625
+ 100n 0.55625 100.1n 1.19375
+ 125n 1.19375 125.1n 0.60625
+ 150n 0.60625 150.1n 1.13125
+ 175n 1.13125 175.1n 0.66875
+ 200n 0.66875 200.1n 1.08125
+ 225n 1.08125 225.1n 0.71875
+ 250n 0.71875 250.1n 1.03125
+ 275n 1.03125 275.1n 0.76875
+ 300n 0.76875 300.1n 0.98125
+ 325n 0.98125 325.1n 0.81875
+ 350n 0.81875 350.1n 0.93125
+ 375n 0.93125 375.1n 0.86875
+ )
rinp vinp_src vinp 50
rinn vinn_src vinn 50

xcore vdd 0 vinp vinn vrefp vrefn clk d5 d4 d3 d2 d1 d0 done 0 0 0 0 0 lasar_core

* output loads
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f

.control
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(clk) v(vdd_src) v(vrefp_src) v(vrefn_src) i(vsupply) i(vrefp_src) i(vrefn_src)
tran 0.1n 400n
compose expected values 0 63 4 59 8 55 13 50 17 46 21 42 25 38 29 34
let half = v(vdd_src)[0]/2
let worst = 0
let k = 0
while k < 16
  let strobe = k*25e-9 + 24.7e-9
  let q5 = -1
  let q4 = -1
  let q3 = -1
  let q2 = -1
  let q1 = -1
  let q0 = -1
  let ready = -1
  meas tran q5 find v(d5) at=$&strobe
  meas tran q4 find v(d4) at=$&strobe
  meas tran q3 find v(d3) at=$&strobe
  meas tran q2 find v(d2) at=$&strobe
  meas tran q1 find v(d1) at=$&strobe
  meas tran q0 find v(d0) at=$&strobe
  meas tran ready find v(done) at=$&strobe
  let code = 32*(q5 gt half) + 16*(q4 gt half) + 8*(q3 gt half) + 4*(q2 gt half) + 2*(q1 gt half) + (q0 gt half)
  let error = abs(code - expected[k])
  if ready lt half
    let error = 64
  end
  if error gt worst
    let worst = error
  end
  echo "conversion $&k expected $&expected[$&k] code $&code done $&ready"
  let k = k + 1
end

* supply and reference power over the sixteen conversions
let power = -v(vdd_src)*i(vsupply) - v(vrefp_src)*i(vrefp_src) - v(vrefn_src)*i(vrefn_src)
let energy = integ(power)
let power_mw = 1e3*energy[length(energy)-1]/400e-9
echo "code_error_lsb = $&worst"
echo "power_mw = $&power_mw"
.endc
.end

selector loop of four comparators and two clock selectors, normal mode then test mode on each slice

.param vdd_val={vdd}
.param tconv=50n
.param ttrack=12.5n
.param tstart=0.3n
.param tstop_norm=6n
.param tstop_test=30n

vdd vdd 0 {vdd_val}
vss vss 0 0

* fixed inputs so that the firing order repeats 1, 3, 2, 4 in normal mode (decisions 1, 0, 0, 1)
vcm cm 0 0.9
vp1 inp1 0 0.905
vn1 inn1 0 0.895
vp2 inp2 0 0.895
vn2 inn2 0 0.905
vp3 inp3 0 0.895
vn3 inn3 0 0.905
vp4 inp4 0 0.905
vn4 inn4 0 0.895

xc1 vdd vss ck1 inp1 inn1 d1 dn1 rdy1 comparator
xc2 vdd vss ck2 inp2 inn2 d2 dn2 rdy2 comparator
xc3 vdd vss ck3 inp3 inn3 d3 dn3 rdy3 comparator
xc4 vdd vss ck4 inp4 inn4 d4 dn4 rdy4 comparator

xsel_ba vdd vss clk rdy3 rdy4 d3 d4 rdy1 rdy2 start stop test ts1 ts2 ck1 ck2 clksel
xsel_ab vdd vss clk rdy1 rdy2 d1 d2 rdy3 rdy4 startb stopb test ts3 ts4 ck3 ck4 clksel

* sar_logic loads: register clock or, data muxes
xor4 rdy1 rdy2 rdy3 rdy4 vss vss vdd vdd rdyany sky130_fd_sc_hd__or4_1
xm1 vss d1 vss vss vss vdd vdd m1 sky130_fd_sc_hd__mux2_1
xm2 vss d2 vss vss vss vdd vdd m2 sky130_fd_sc_hd__mux2_1
xm3 vss d3 vss vss vss vdd vdd m3 sky130_fd_sc_hd__mux2_1
xm4 vss d4 vss vss vss vdd vdd m4 sky130_fd_sc_hd__mux2_1

* five conversions at 20 MS/s: normal, then test mode on slice 1, 2, 3 and 4
* control signals come from logic buffers fed with 100 ps edges
vclk clk_s 0 pulse(0 {vdd_val} 0 100p 100p {ttrack-100p} {tconv})
vstart start_s 0 pulse(0 {vdd_val} {ttrack+tstart} 100p 100p {tconv-ttrack-tstart-100p} {tconv})
* mode changes just after START falls, so no selector sees a START edge
vtest test_s 0 pwl(0 0 {tconv+0.8n} 0 {tconv+0.9n} {vdd_val})
vts1 ts1_s 0 pwl(0 0 {tconv+0.6n} 0 {tconv+0.7n} {vdd_val} {2*tconv+0.4n} {vdd_val} {2*tconv+0.5n} 0)
vts2 ts2_s 0 pwl(0 0 {2*tconv+0.6n} 0 {2*tconv+0.7n} {vdd_val} {3*tconv+0.4n} {vdd_val} {3*tconv+0.5n} 0)
vts3 ts3_s 0 pwl(0 0 {3*tconv+0.6n} 0 {3*tconv+0.7n} {vdd_val} {4*tconv+0.4n} {vdd_val} {4*tconv+0.5n} 0)
vts4 ts4_s 0 pwl(0 0 {4*tconv+0.6n} 0 {4*tconv+0.7n} {vdd_val})
vstop stop_s 0 pwl(0 0
+ {ttrack+tstop_norm} 0 {ttrack+tstop_norm+0.1n} {vdd_val} {tconv} {vdd_val} {tconv+0.1n} 0
+ {tconv+ttrack+tstop_test} 0 {tconv+ttrack+tstop_test+0.1n} {vdd_val} {2*tconv} {vdd_val} {2*tconv+0.1n} 0
+ {2*tconv+ttrack+tstop_test} 0 {2*tconv+ttrack+tstop_test+0.1n} {vdd_val} {3*tconv} {vdd_val} {3*tconv+0.1n} 0
+ {3*tconv+ttrack+tstop_test} 0 {3*tconv+ttrack+tstop_test+0.1n} {vdd_val} {4*tconv} {vdd_val} {4*tconv+0.1n} 0
+ {4*tconv+ttrack+tstop_test} 0 {4*tconv+ttrack+tstop_test+0.1n} {vdd_val})
xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xbstart start_s vss vss vdd vdd start sky130_fd_sc_hd__buf_2
xbtest test_s vss vss vdd vdd test sky130_fd_sc_hd__buf_2
xbts1 ts1_s vss vss vdd vdd ts1 sky130_fd_sc_hd__buf_2
xbts2 ts2_s vss vss vdd vdd ts2 sky130_fd_sc_hd__buf_2
xbts3 ts3_s vss vss vdd vdd ts3 sky130_fd_sc_hd__buf_2
xbts4 ts4_s vss vss vdd vdd ts4 sky130_fd_sc_hd__buf_2
xbstop stop_s vss vss vdd vdd stop sky130_fd_sc_hd__buf_2

* sar_logic glue: STOPB = TEST and STOP (K6 in test mode), STARTB = START and TEST and (TS3 or TS4)
xgts ts3 ts4 vss vss vdd vdd ts34 sky130_fd_sc_hd__or2_1
xgstb start test ts34 vss vss vdd vdd startb sky130_fd_sc_hd__and3_1
xgspb stop test vss vss vdd vdd stopb sky130_fd_sc_hd__and2_1

.save v(clk) v(start) v(stop) v(stopb) v(startb) v(test) v(ts1) v(ts2) v(ts3) v(ts4) v(ck1) v(ck2) v(ck3) v(ck4)
+ v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(d1) v(d2) v(d3) v(d4)

.control
tran 20p 250n
wrdata selector.txt v(clk) v(start) v(stop) v(stopb) v(startb) v(test) v(ts1) v(ts2) v(ts3) v(ts4) v(ck1) v(ck2) v(ck3) v(ck4) v(rdy1) v(rdy2) v(rdy3) v(rdy4) v(d1) v(d2) v(d3) v(d4)
shell sh $ROOT/benches/cputime.sh
.endc

.end

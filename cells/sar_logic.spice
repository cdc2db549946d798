.subckt sar_logic VDD VSS CLK D1 D2 D3 D4 N1 N2 N3 N4 RDY1 RDY2 RDY3 RDY4 TEST TS1 TS2 TS3 TS4
+ B1_5 B1_4 B1_3 B1_2 B1_1 B1_0 B2_5 B2_4 B2_3 B2_2 B2_1 B2_0
+ B3_5 B3_4 B3_3 B3_2 B3_1 B3_0 B4_5 B4_4 B4_3 B4_2 B4_1 B4_0
+ Q5 Q4 Q3 Q2 Q1 Q0 DONE STOP START STARTB STOPB

* mode and track
Xclk_n CLK VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_1
Xtest_n TEST VSS VSS VDD VDD test_n sky130_fd_sc_hd__inv_1

* start level and start pulse
* START must rise after the sampler's boosted gates have fallen. dlygate4sd3_1 is avoided
* because its hvt model bin fails the parameter check at ss, -40 C.
Xstart_delay CLK VSS VSS VDD VDD clk_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
Xstart CLK clk_delayed VSS VSS VDD VDD START sky130_fd_sc_hd__nor2_2
Xlate_delay clk_delayed VSS VSS VDD VDD clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xlate_n clk_late test_n VSS VSS VDD VDD late_n sky130_fd_sc_hd__nand2_1
Xstart_pulse clk_delayed late_n VSS VSS VDD VDD start_pulse sky130_fd_sc_hd__nor2_1

* dac holds
* free_k is low in track and, in test mode, for every DAC but the selected one.
Xfree1 TS1 test_n clk_n VSS VSS VDD VDD free1 sky130_fd_sc_hd__o21a_1
Xfree2 TS2 test_n clk_n VSS VSS VDD VDD free2 sky130_fd_sc_hd__o21a_1
Xfree3 TS3 test_n clk_n VSS VSS VDD VDD free3 sky130_fd_sc_hd__o21a_1
Xfree4 TS4 test_n clk_n VSS VSS VDD VDD free4 sky130_fd_sc_hd__o21a_1

* decisions of each pair, active low
Xone_a RDY1 D1 RDY2 D2 VSS VSS VDD VDD one_a_n sky130_fd_sc_hd__a22oi_2
Xone_b RDY3 D3 RDY4 D4 VSS VSS VDD VDD one_b_n sky130_fd_sc_hd__a22oi_2
Xzero_a RDY1 N1 RDY2 N2 VSS VSS VDD VDD zero_a_n sky130_fd_sc_hd__a22oi_1
Xzero_b RDY3 N3 RDY4 N4 VSS VSS VDD VDD zero_b_n sky130_fd_sc_hd__a22oi_1
Xready_test RDY1 RDY2 RDY3 RDY4 TEST VSS VSS VDD VDD ready_test_n sky130_fd_sc_hd__o41ai_1

* zeros for the stages of the other pair's weights
* In test mode the selected slice decides every bit, so these also take the other pair.
Xtest_zero_a zero_a_n test_n VSS VSS VDD VDD test_zero_a sky130_fd_sc_hd__nor2_1
Xtest_zero_b zero_b_n test_n VSS VSS VDD VDD test_zero_b sky130_fd_sc_hd__nor2_1
Xzero_odd RDY1 N1 RDY2 N2 test_zero_b VSS VSS VDD VDD zero_odd_n sky130_fd_sc_hd__a221oi_1
Xzero_even RDY3 N3 RDY4 N4 test_zero_a VSS VSS VDD VDD zero_even_n sky130_fd_sc_hd__a221oi_1
Xzero_test zero_b_n test_n VSS VSS VDD VDD zero_test_n sky130_fd_sc_hd__or2_1

* zeros for weight 1
* Each DAC's weight 1 sees only its own slice in test mode, because a DAC that is not
* selected must keep its track value and weight 1 is reset-dominant.
Xzero1_dac1 RDY1 N1 VSS VSS VDD VDD zero1_dac1_n sky130_fd_sc_hd__nand2_1
Xzero1_dac2 test_n RDY1 N1 RDY2 N2 VSS VSS VDD VDD zero1_dac2_n sky130_fd_sc_hd__a32oi_1
Xready3_test TEST RDY3 VSS VSS VDD VDD ready3_test sky130_fd_sc_hd__and2_0
Xzero1_dac3 test_n RDY1 N1 ready3_test N3 VSS VSS VDD VDD zero1_dac3_n sky130_fd_sc_hd__a32oi_1
Xzero1_dac4 TEST RDY4 N4 start_pulse VDD VSS VSS VDD VDD zero1_dac4_n sky130_fd_sc_hd__a32oi_1

* known flags
* Each pair's flags step on the falling edge of that pair's RDY, and in test mode on every
* RDY fall. A flag takes its own enable or holds.
Xtest_a RDY1 RDY2 TEST VSS VSS VDD VDD test_a sky130_fd_sc_hd__o21a_1
Xtest_b RDY3 RDY4 TEST VSS VSS VDD VDD test_b sky130_fd_sc_hd__o21a_1
Xidle_a RDY1 RDY2 test_b VSS VSS VDD VDD idle_a sky130_fd_sc_hd__nor3_2
Xidle_b RDY3 RDY4 test_a VSS VSS VDD VDD idle_b sky130_fd_sc_hd__nor3_2
Xk1 idle_a VDD clk_n VSS VSS VDD VDD k1 k1_n sky130_fd_sc_hd__dfrbp_1
Xk2 idle_b next2 clk_n VSS VSS VDD VDD k2 k2_n sky130_fd_sc_hd__dfrbp_1
Xk3 idle_a next3 clk_n VSS VSS VDD VDD k3 k3_n sky130_fd_sc_hd__dfrbp_1
Xk4 idle_b next4 clk_n VSS VSS VDD VDD k4 k4_n sky130_fd_sc_hd__dfrbp_1
Xk5 idle_a next5 clk_n VSS VSS VDD VDD k5 k5_n sky130_fd_sc_hd__dfrbp_1
Xk6 idle_b next6 clk_n VSS VSS VDD VDD k6 k6_n sky130_fd_sc_hd__dfrbp_1
Xen1 k1_n VSS VSS VDD VDD en1_n sky130_fd_sc_hd__inv_2
Xnext2 en2_n k2_n VSS VSS VDD VDD next2 sky130_fd_sc_hd__nand2_1
Xnext3 en3_n k3_n VSS VSS VDD VDD next3 sky130_fd_sc_hd__nand2_1
Xnext4 en4_n k4_n VSS VSS VDD VDD next4 sky130_fd_sc_hd__nand2_1
Xnext5 en5_n k5_n VSS VSS VDD VDD next5 sky130_fd_sc_hd__nand2_1
Xnext6 en6_n k6_n VSS VSS VDD VDD next6 sky130_fd_sc_hd__nand2_1

* pointer, active low
* Normal mode enables bit n from k(n-2) to k(n), test mode from k(n-1) to k(n).
Xen2 k1 test_n k2_n VSS VSS VDD VDD en2_n sky130_fd_sc_hd__o21ai_2
Xen3 k2 test_n k1 k3_n VSS VSS VDD VDD en3_n sky130_fd_sc_hd__o211ai_2
Xen4 k3 test_n k2 k4_n VSS VSS VDD VDD en4_n sky130_fd_sc_hd__o211ai_2
Xen5 k4 test_n k3 k5_n VSS VSS VDD VDD en5_n sky130_fd_sc_hd__o211ai_2
Xen6 k5 test_n k4 k6_n VSS VSS VDD VDD en6_n sky130_fd_sc_hd__o211ai_2

* trial events
* In test mode only the selected DAC moves, and it is in the pair that fires.
Xtrial1 RDY1 RDY2 en1_n VSS VSS VDD VDD trial1 sky130_fd_sc_hd__o21ba_1
Xtrial2 RDY3 RDY4 en2_n VSS VSS VDD VDD trial2 sky130_fd_sc_hd__o21ba_1
Xtrial3 RDY1 RDY2 en3_n VSS VSS VDD VDD trial3 sky130_fd_sc_hd__o21ba_1
Xtrial4 RDY3 RDY4 en4_n VSS VSS VDD VDD trial4 sky130_fd_sc_hd__o21ba_1

* look-ahead trials
* look_m sets weight m in both DACs of the pair that decides bit m, at START or bit m-2
* in normal mode and at bit m-1 in test mode, when only the selected DAC of that pair moves.
Xlook2 en1_n ready_test_n clk_delayed late_n VSS VSS VDD VDD look2 sky130_fd_sc_hd__o22ai_2
Xlook3_en en1_n TEST en2_n test_n VSS VSS VDD VDD look3_en sky130_fd_sc_hd__o22ai_1
Xlook4_en en2_n TEST en3_n test_n VSS VSS VDD VDD look4_en sky130_fd_sc_hd__o22ai_1
Xlook5_en en3_n TEST en4_n test_n VSS VSS VDD VDD look5_en sky130_fd_sc_hd__o22ai_1
Xlook6_en en4_n TEST en5_n test_n VSS VSS VDD VDD look6_en sky130_fd_sc_hd__o22ai_1
Xlook3 RDY1 RDY2 look3_en VSS VSS VDD VDD look3 sky130_fd_sc_hd__o21a_1
Xlook4 RDY3 RDY4 look4_en VSS VSS VDD VDD look4 sky130_fd_sc_hd__o21a_1
Xlook5 RDY1 RDY2 look5_en VSS VSS VDD VDD look5 sky130_fd_sc_hd__o21a_1
Xlook6 RDY3 RDY4 look6_en VSS VSS VDD VDD look6 sky130_fd_sc_hd__o21a_1

* decided ones
* set_m writes a decided one into the hypothesis-0 DAC and the code, and in test mode the
* trial of weight m.
Xone1 en1_n one_a_n VSS VSS VDD VDD one1 sky130_fd_sc_hd__nor2_1
Xset2 en2_n one_b_n en1_n ready_test_n VSS VSS VDD VDD set2 sky130_fd_sc_hd__o22ai_2
Xset3 en3_n one_a_n en2_n ready_test_n VSS VSS VDD VDD set3 sky130_fd_sc_hd__o22ai_2
Xset4 en4_n one_b_n en3_n ready_test_n VSS VSS VDD VDD set4 sky130_fd_sc_hd__o22ai_2
Xset5 en5_n one_a_n en4_n ready_test_n VSS VSS VDD VDD set5 sky130_fd_sc_hd__o22ai_2
Xset6 en6_n one_b_n en5_n ready_test_n VSS VSS VDD VDD set6 sky130_fd_sc_hd__o22ai_2
Xclear2 en2_n zero_even_n VSS VSS VDD VDD clear2_n sky130_fd_sc_hd__or2_1
Xclear3 en3_n zero_odd_n VSS VSS VDD VDD clear3_n sky130_fd_sc_hd__or2_1
Xclear4 en4_n zero_even_n VSS VSS VDD VDD clear4_n sky130_fd_sc_hd__or2_1
Xclear5 en5_n zero_odd_n VSS VSS VDD VDD clear5_n sky130_fd_sc_hd__or2_1
Xtest6 en5_n ready_test_n VSS VSS VDD VDD test6 sky130_fd_sc_hd__nor2_1

* DAC1 stages, hypothesis 1 of pair A
* Each stage is set through its first input and held by its own output, and it is reset
* when its enable and its zero are both low.
XB1_5 CLK B1_5 en1_n zero1_dac1_n VSS VSS VDD VDD B1_5 sky130_fd_sc_hd__o22a_1
XB1_4 trial1 B1_4 en2_n zero_even_n free1 VSS VSS VDD VDD B1_4 sky130_fd_sc_hd__o221a_2
XB1_3 look3 B1_3 en3_n zero_a_n free1 VSS VSS VDD VDD B1_3 sky130_fd_sc_hd__o221a_2
XB1_2 trial3 B1_2 en4_n zero_even_n free1 VSS VSS VDD VDD B1_2 sky130_fd_sc_hd__o221a_2
XB1_1 look5 B1_1 en5_n zero_a_n free1 VSS VSS VDD VDD B1_1 sky130_fd_sc_hd__o221a_2
XB1_0 test6 B1_0 en6_n zero_even_n free1 VSS VSS VDD VDD B1_0 sky130_fd_sc_hd__o221a_2

* DAC2 stages, hypothesis 0 of pair A
XB2_5 CLK B2_5 en1_n zero1_dac2_n VSS VSS VDD VDD B2_5 sky130_fd_sc_hd__o22a_1
XB2_4 B2_4 clear2_n free2 set2 free2 VSS VSS VDD VDD B2_4 sky130_fd_sc_hd__a32o_2
XB2_3 look3 B2_3 en3_n zero_a_n free2 VSS VSS VDD VDD B2_3 sky130_fd_sc_hd__o221a_2
XB2_2 B2_2 clear4_n free2 set4 free2 VSS VSS VDD VDD B2_2 sky130_fd_sc_hd__a32o_2
XB2_1 look5 B2_1 en5_n zero_a_n free2 VSS VSS VDD VDD B2_1 sky130_fd_sc_hd__o221a_2
XB2_0 test6 B2_0 en6_n zero_even_n free2 VSS VSS VDD VDD B2_0 sky130_fd_sc_hd__o221a_2

* DAC3 stages, hypothesis 1 of pair B
* Weight 6 of DAC3 and DAC4 is reset in test mode only, because the table has no d6 row.
XB3_5 CLK B3_5 en1_n zero1_dac3_n VSS VSS VDD VDD B3_5 sky130_fd_sc_hd__o22a_1
XB3_4 look2 B3_4 en2_n zero_b_n free3 VSS VSS VDD VDD B3_4 sky130_fd_sc_hd__o221a_2
XB3_3 trial2 B3_3 en3_n zero_odd_n free3 VSS VSS VDD VDD B3_3 sky130_fd_sc_hd__o221a_2
XB3_2 look4 B3_2 en4_n zero_b_n free3 VSS VSS VDD VDD B3_2 sky130_fd_sc_hd__o221a_2
XB3_1 trial4 B3_1 en5_n zero_odd_n free3 VSS VSS VDD VDD B3_1 sky130_fd_sc_hd__o221a_2
XB3_0 look6 B3_0 en6_n zero_test_n free3 VSS VSS VDD VDD B3_0 sky130_fd_sc_hd__o221a_2

* DAC4 stages, hypothesis 0 of pair B
XB4_5 CLK one1 B4_5 en1_n zero1_dac4_n VSS VSS VDD VDD B4_5 sky130_fd_sc_hd__o32a_1
XB4_4 look2 B4_4 en2_n zero_b_n free4 VSS VSS VDD VDD B4_4 sky130_fd_sc_hd__o221a_2
XB4_3 B4_3 clear3_n free4 set3 free4 VSS VSS VDD VDD B4_3 sky130_fd_sc_hd__a32o_2
XB4_2 look4 B4_2 en4_n zero_b_n free4 VSS VSS VDD VDD B4_2 sky130_fd_sc_hd__o221a_2
XB4_1 B4_1 clear5_n free4 set5 free4 VSS VSS VDD VDD B4_1 sky130_fd_sc_hd__a32o_2
XB4_0 look6 B4_0 en6_n zero_test_n free4 VSS VSS VDD VDD B4_0 sky130_fd_sc_hd__o221a_2

* code
Xcode1 CLK code1 en1_n zero_odd_n VSS VSS VDD VDD code1 sky130_fd_sc_hd__o22a_1
Xcode2 set2 code2 en2_n zero_even_n VSS VSS VDD VDD code2 sky130_fd_sc_hd__o22a_1
Xcode3 set3 code3 en3_n zero_odd_n VSS VSS VDD VDD code3 sky130_fd_sc_hd__o22a_1
Xcode4 set4 code4 en4_n zero_even_n VSS VSS VDD VDD code4 sky130_fd_sc_hd__o22a_1
Xcode5 set5 code5 en5_n zero_odd_n VSS VSS VDD VDD code5 sky130_fd_sc_hd__o22a_1
Xcode6 set6 code6 en6_n zero_even_n VSS VSS VDD VDD code6 sky130_fd_sc_hd__o22a_1
XQ5 k6 code1 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_1
XQ4 k6 code2 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_1
XQ3 k6 code3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1
XQ2 k6 code4 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1
XQ1 k6 code5 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1
XQ0 k6 code6 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1

* status
* DONE passes a delay cell so that test_ctrl, which captures Q on DONE, sees Q0 settled.
* STOP is k4 in normal mode, which rises between the selector pulses of d4 and d6.
Xdone k6 VSS VSS VDD VDD DONE sky130_fd_sc_hd__clkdlybuf4s50_1
Xstop test_n k6 k4 VSS VSS VDD VDD STOP sky130_fd_sc_hd__o21a_1
Xstopb TEST k6 VSS VSS VDD VDD STOPB sky130_fd_sc_hd__and2_1
Xstartb TS3 TS4 START VSS VSS VDD VDD STARTB sky130_fd_sc_hd__o21a_1
.ends

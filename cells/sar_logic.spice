.subckt sar_logic VDD VSS CLK D1 D2 D3 D4 RDY1 RDY2 RDY3 RDY4 TEST TS1 TS2 TS3 TS4
+ B1_5 B1_4 B1_3 B1_2 B1_1 B1_0 B2_5 B2_4 B2_3 B2_2 B2_1 B2_0
+ B3_5 B3_4 B3_3 B3_2 B3_1 B3_0 B4_5 B4_4 B4_3 B4_2 B4_1 B4_0
+ Q5 Q4 Q3 Q2 Q1 Q0 DONE STOP START STARTB STOPB

* decision clock and track reset
* Each RDY rising edge makes one clock pulse. RDY stays high until its slice has precharged, which
* can leave under 0.5 ns before the next slice's RDY, and an or4 of the levels merged the two.
* The early copy also delays the edge for the decision mux's setup.
Xrdy1_early RDY1 VSS VSS VDD VDD rdy1_early sky130_fd_sc_hd__clkdlybuf4s15_1
Xrdy1_late RDY1 VSS VSS VDD VDD rdy1_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ sets the pulse width
Xpulse1 rdy1_late rdy1_early VSS VSS VDD VDD pulse1 sky130_fd_sc_hd__and2b_1
Xrdy2_early RDY2 VSS VSS VDD VDD rdy2_early sky130_fd_sc_hd__clkdlybuf4s15_1
Xrdy2_late RDY2 VSS VSS VDD VDD rdy2_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ sets the pulse width
Xpulse2 rdy2_late rdy2_early VSS VSS VDD VDD pulse2 sky130_fd_sc_hd__and2b_1
Xrdy3_early RDY3 VSS VSS VDD VDD rdy3_early sky130_fd_sc_hd__clkdlybuf4s15_1
Xrdy3_late RDY3 VSS VSS VDD VDD rdy3_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ sets the pulse width
Xpulse3 rdy3_late rdy3_early VSS VSS VDD VDD pulse3 sky130_fd_sc_hd__and2b_1
Xrdy4_early RDY4 VSS VSS VDD VDD rdy4_early sky130_fd_sc_hd__clkdlybuf4s15_1
Xrdy4_late RDY4 VSS VSS VDD VDD rdy4_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ sets the pulse width
Xpulse4 rdy4_late rdy4_early VSS VSS VDD VDD pulse4 sky130_fd_sc_hd__and2b_1
Xrclk pulse1 pulse2 pulse3 pulse4 VSS VSS VDD VDD rclk sky130_fd_sc_hd__or4_4 $ drives the 14 register clocks
Xclk_n CLK VSS VSS VDD VDD clk_n sky130_fd_sc_hd__inv_2
* estimated wire load
Crclk rclk VSS 12f

* start level
* The delay is resized here. It must end after the boosted gates have fallen, and
* dlygate4sd3_1 is avoided because its hvt model bin fails parameter checks at ss, -40 C.
Xstart_delay CLK VSS VSS VDD VDD clk_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
Xstart CLK clk_delayed VSS VSS VDD VDD START sky130_fd_sc_hd__nor2_2

* known flags
* drive 2, each flag reaches up to nine gate inputs
Xk1 rclk VDD clk_n VSS VSS VDD VDD k1 k1_n sky130_fd_sc_hd__dfrbp_2
Xk2 rclk k1 clk_n VSS VSS VDD VDD k2 k2_n sky130_fd_sc_hd__dfrbp_2
Xk3 rclk k2 clk_n VSS VSS VDD VDD k3 k3_n sky130_fd_sc_hd__dfrbp_2
Xk4 rclk k3 clk_n VSS VSS VDD VDD k4 k4_n sky130_fd_sc_hd__dfrbp_2
Xk5 rclk k4 clk_n VSS VSS VDD VDD k5 k5_n sky130_fd_sc_hd__dfrbp_2
Xk6 rclk k5 clk_n VSS VSS VDD VDD k6 k6_n sky130_fd_sc_hd__dfrbp_1
* estimated wire loads
Ck1 k1 VSS 5f
Ck2 k2 VSS 5f
Ck3 k3 VSS 5f
Ck4 k4 VSS 5f
Ck5 k5 VSS 5f

* deciding pair and last decision
Xpair rclk pair_n clk_n VSS VSS VDD VDD pair pair_n sky130_fd_sc_hd__dfrbp_1
Xlast rclk dec clk_n VSS VSS VDD VDD last sky130_fd_sc_hd__dfstp_1

* decision select
* Two inverting muxes instead of a mux4, because the comparator must hold OUTP ahead of
* RDY for this path plus the register setup.
Xts13 TS1 TS3 VSS VSS VDD VDD ts13 sky130_fd_sc_hd__or2_1
Xts34 TS3 TS4 VSS VSS VDD VDD ts34 sky130_fd_sc_hd__or2_1
Xpick_last last ts13 TEST VSS VSS VDD VDD pick_last sky130_fd_sc_hd__mux2_1
Xpick_pair pair ts34 TEST VSS VSS VDD VDD pick_pair sky130_fd_sc_hd__mux2_1
Xdec_pair_a D2 D1 pick_last VSS VSS VDD VDD dec_pair_a_n sky130_fd_sc_hd__mux2i_1
Xdec_pair_b D4 D3 pick_last VSS VSS VDD VDD dec_pair_b_n sky130_fd_sc_hd__mux2i_1
Xdec dec_pair_a_n dec_pair_b_n pick_pair VSS VSS VDD VDD dec sky130_fd_sc_hd__mux2i_2
* estimated wire load
Cdec dec VSS 5f

* decided bits
Xd1 rclk dec k1_n VSS VSS VDD VDD Q5 sky130_fd_sc_hd__edfxtp_1
Xd2 rclk dec k2_n VSS VSS VDD VDD Q4 sky130_fd_sc_hd__edfxtp_1
Xd3 rclk dec k3_n VSS VSS VDD VDD Q3 sky130_fd_sc_hd__edfxtp_1
Xd4 rclk dec k4_n VSS VSS VDD VDD Q2 sky130_fd_sc_hd__edfxtp_1
Xd5 rclk dec k5_n VSS VSS VDD VDD Q1 sky130_fd_sc_hd__edfxtp_1
Xd6 rclk dec k6_n VSS VSS VDD VDD Q0 sky130_fd_sc_hd__edfxtp_1

* status
* DONE is delayed so that test_ctrl, which captures the code on DONE, sees Q0 settled.
Xdone k6 VSS VSS VDD VDD DONE sky130_fd_sc_hd__clkdlybuf4s50_1
Xstop k5 k6 TEST VSS VSS VDD VDD STOP sky130_fd_sc_hd__mux2_1
Xstopb TEST k6 VSS VSS VDD VDD STOPB sky130_fd_sc_hd__and2_1
Xstartb START TEST ts34 VSS VSS VDD VDD STARTB sky130_fd_sc_hd__and3_1

* trial values
* hold_n = K_n or not TEST, so a trial bit is one gate from its known flag in normal mode
Xpreset_msb TEST START VSS VSS VDD VDD preset_msb sky130_fd_sc_hd__nand2b_1
Xhold1 k1 TEST VSS VSS VDD VDD hold1 sky130_fd_sc_hd__nand2b_1
Xhold2 k2 TEST VSS VSS VDD VDD hold2 sky130_fd_sc_hd__nand2b_1
Xhold3 k3 TEST VSS VSS VDD VDD hold3 sky130_fd_sc_hd__nand2b_1
Xhold4 k4 TEST VSS VSS VDD VDD hold4 sky130_fd_sc_hd__nand2b_1

* DAC1 drivers
XB1_5 Q5 k1 VSS VSS VDD VDD B1_5 sky130_fd_sc_hd__nand2b_2
XB1_4 k1 Q4 k2 VSS VSS VDD VDD B1_4 sky130_fd_sc_hd__mux2_2
XB1_3 k3_n k1 hold2 k3 Q3 VSS VSS VDD VDD B1_3 sky130_fd_sc_hd__a32o_2
XB1_2 k3 Q2 k4 VSS VSS VDD VDD B1_2 sky130_fd_sc_hd__mux2_2
XB1_1 k5_n k3 hold4 k5 Q1 VSS VSS VDD VDD B1_1 sky130_fd_sc_hd__a32o_2
XB1_0 TEST k5 VSS VSS VDD VDD B1_0 sky130_fd_sc_hd__and2_2

* DAC2 drivers
XB2_5 Q5 k1 VSS VSS VDD VDD B2_5 sky130_fd_sc_hd__nand2b_2
XB2_4 TEST k1 k2_n k2 Q4 VSS VSS VDD VDD B2_4 sky130_fd_sc_hd__a32o_2
XB2_3 k3_n k1 hold2 k3 Q3 VSS VSS VDD VDD B2_3 sky130_fd_sc_hd__a32o_2
XB2_2 TEST k3 k4_n k4 Q2 VSS VSS VDD VDD B2_2 sky130_fd_sc_hd__a32o_2
XB2_1 k5_n k3 hold4 k5 Q1 VSS VSS VDD VDD B2_1 sky130_fd_sc_hd__a32o_2
XB2_0 TEST k5 VSS VSS VDD VDD B2_0 sky130_fd_sc_hd__and2_2

* DAC3 drivers
XB3_5 Q5 k1 VSS VSS VDD VDD B3_5 sky130_fd_sc_hd__nand2b_2
XB3_4 k2_n START hold1 k2 Q4 VSS VSS VDD VDD B3_4 sky130_fd_sc_hd__a32o_2
XB3_3 k2 Q3 k3 VSS VSS VDD VDD B3_3 sky130_fd_sc_hd__mux2_2
XB3_2 k4_n k2 hold3 k4 Q2 VSS VSS VDD VDD B3_2 sky130_fd_sc_hd__a32o_2
XB3_1 k4 Q1 k5 VSS VSS VDD VDD B3_1 sky130_fd_sc_hd__mux2_2
XB3_0 k4 k5 TEST VSS VSS VDD VDD B3_0 sky130_fd_sc_hd__mux2_2

* DAC4 drivers
XB4_5 preset_msb Q5 k1 VSS VSS VDD VDD B4_5 sky130_fd_sc_hd__mux2_2
XB4_4 k2_n START hold1 k2 Q4 VSS VSS VDD VDD B4_4 sky130_fd_sc_hd__a32o_2
XB4_3 TEST k2 k3_n k3 Q3 VSS VSS VDD VDD B4_3 sky130_fd_sc_hd__a32o_2
XB4_2 k4_n k2 hold3 k4 Q2 VSS VSS VDD VDD B4_2 sky130_fd_sc_hd__a32o_2
XB4_1 TEST k4 k5_n k5 Q1 VSS VSS VDD VDD B4_1 sky130_fd_sc_hd__a32o_2
XB4_0 k4 k5 TEST VSS VSS VDD VDD B4_0 sky130_fd_sc_hd__mux2_2
.ends

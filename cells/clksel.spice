.subckt clksel VDD VSS CLK RDYa RDYb OUTPa OUTPb RDYx RDYy START STOP TEST TSa TSb CKx CKy lsel=0.15 lset=0.45

* mode
xntest_p ntest TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntest_n ntest TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision steering
* outpa settles only about 100 ps ahead of rdya at ss, so ea to fb pull up through 1.75 um
* and the inverters pull down through 0.84 um to keep this path level with the rdy path
xopa_p opa_n OUTPa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xopa_n opa_n OUTPa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xopb_p opb_n OUTPb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xopb_n opb_n OUTPb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xea_p1 ea_1 opa_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xea_p2 ea TEST ea_1 VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xea_n1 ea opa_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xea_n2 ea TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeb_p1 eb_1 opb_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xeb_p2 eb TEST eb_1 VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xeb_n1 eb opb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeb_n2 eb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfa_p1 fa_1 OUTPa VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xfa_p2 fa TEST fa_1 VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xfa_n1 fa OUTPa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfa_n2 fa TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_p1 fb_1 OUTPb VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xfb_p2 fb TEST fb_1 VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.508 as=0.508 pd=4.08 ps=4.08
xfb_n1 fb OUTPb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_n2 fb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start pulse
* in normal mode the rising edge of start fires ckx once, in test mode start enters through the return path
xst1_p st1 START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long pulse, whatever lsel is
xst1_n st1 START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst2_p st2 st1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xst2_n st2 st1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst3_p st3 st2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xst3_n st3 st2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspx_p1 spx_n START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspx_p2 spx_n st3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspx_p3 spx_n ntest VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspx_n1 spx_n START spx_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ start delay matches the selector
xspx_n2 spx_1 st3 spx_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xspx_n3 spx_2 ntest VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* test-mode return
* lset sets the settle delay from rdyx falling to ckx firing again, which must be at least 1.5 times
* the analog loop at ss
xrt_p1 rt_1 RDYx VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrt_p2 rt0 RDYy rt_1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrt_n1 rt0 RDYx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt_n2 rt0 RDYy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1_p rs1 rt0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lset} ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs1_n rs1 rt0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lset} ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs2_p rs2 rs1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lset} ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs2_n rs2 rs1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lset} ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs3_p rs3 rs2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lset} ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs3_n rs3 rs2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lset} ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs4_p rs_n rs3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lset} ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs4_n rs_n rs3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lset} ad=0.122 as=0.122 pd=1.42 ps=1.42
xtx_p1 tx_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_p2 tx_n START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_p3 tx_n rs_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_p4 tx_n TSa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_n1 tx_n TEST tx_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_n2 tx_1 START tx_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_n3 tx_2 rs_n tx_3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtx_n4 tx_3 TSa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_p1 ty_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_p2 ty_n START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_p3 ty_n rs_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_p4 ty_n TSb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_n1 ty_n TEST ty_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_n2 ty_1 START ty_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_n3 ty_2 rs_n ty_3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xty_n4 ty_3 TSb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* set levels
* lx rises on a 1-decision of the deciding pair, on the start pulse, or in test mode once the delayed
* rdy has fallen, and ly likewise on a 0-decision
xdx_pa1 dx_m RDYa VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdx_pa2 dx_m ea VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdx_pb1 dx_n RDYb dx_m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdx_pb2 dx_n eb dx_m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdx_na1 dx_n RDYa dx_a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ on the delay path
xdx_na2 dx_a ea VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdx_nb1 dx_n RDYb dx_b VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdx_nb2 dx_b eb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlx_p1 lx dx_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the lsel chain
xlx_p2 lx spx_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlx_p3 lx tx_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xlx_n1 lx dx_n lx_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlx_n2 lx_1 spx_n lx_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlx_n3 lx_2 tx_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdy_pa1 dy_m RDYa VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdy_pa2 dy_m fa VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdy_pb1 dy_n RDYb dy_m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdy_pb2 dy_n fb dy_m VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdy_na1 dy_n RDYa dy_a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ on the delay path
xdy_na2 dy_a fa VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdy_nb1 dy_n RDYb dy_b VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdy_nb2 dy_b fb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xly_p1 ly dy_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the lsel chain
xly_p2 ly ty_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xly_n1 ly dy_n ly_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xly_n2 ly_1 ty_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* selector delay x
* lsel sets the selector delay. cx3 to cx5 set the width of the set pulse, which is only
* started by a rising edge, so a level that outlasts the decision never fires a slice twice.
* cx1 starts the delay only while gox enables slice x, so the whole set pulse falls inside the
* enable. Gating the pulse alone left a runt clock at ss when RDYx fell during the pulse.
xcx1_p1 cx1 lx VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx1_p2 cx1 gox VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx1_n1 cx1 lx cx1_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series as strong as one 0.42
xcx1_n2 cx1_1 gox VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx2_p cx2 cx1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l={lsel} ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the set gate
xcx2_n cx2 cx1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l={lsel} ad=0.183 as=0.183 pd=1.84 ps=1.84
xcx3_p cx3 cx2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ set pulse width
xcx3_n cx3 cx2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcx4_p cx4 cx3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx4_n cx4 cx3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcx5_p cx5 cx4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx5_n cx5 cx4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ckx latch
* ckx is itself the latch node, set by the pulse and held by qx_n until rdyx or clk resets it.
* gox passes the pulse only while clk, stop and rdyx are low, so a slice whose rdy is high is
* never clocked.
xgox_p1 gox_1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgox_p2 gox_2 STOP gox_1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgox_p3 gox RDYx gox_2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgox_n1 gox CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgox_n2 gox STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgox_n3 gox RDYx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetx_p1 setx_n cx2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetx_p2 setx_n cx5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetx_p3 setx_n gox VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetx_n1 setx_n cx2 setx_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series drive the ck pfets
xsetx_n2 setx_1 cx5 setx_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsetx_n3 setx_2 gox VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrstx_p1 rstx_1 RDYx VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrstx_p2 rstx_n CLK rstx_1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrstx_n1 rstx_n RDYx VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ quick reset after rdyx
xrstx_n2 rstx_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqx_p1 qx_n CKx VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the hold fingers
xqx_p2 qx_n rstx_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xqx_n1 qx_n CKx qx_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqx_n2 qx_1 rstx_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xckx_p1 CKx setx_n VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ ck edge about 100 ps into a comparator
xckx_p2 CKx qx_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ holds ck after the pulse
xckx_n1 CKx setx_n ckx_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xckx_n2 ckx_1 qx_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* selector delay y
xcy1_p1 cy1 ly VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26
xcy1_p2 cy1 goy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26
xcy1_n1 cy1 ly cy1_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series as strong as one 0.42
xcy1_n2 cy1_1 goy VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l={lsel} ad=0.244 as=0.244 pd=2.26 ps=2.26
xcy2_p cy2 cy1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l={lsel} ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the set gate
xcy2_n cy2 cy1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l={lsel} ad=0.183 as=0.183 pd=1.84 ps=1.84
xcy3_p cy3 cy2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ set pulse width
xcy3_n cy3 cy2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcy4_p cy4 cy3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcy4_n cy4 cy3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcy5_p cy5 cy4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcy5_n cy5 cy4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cky latch
xgoy_p1 goy_1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgoy_p2 goy_2 STOP goy_1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgoy_p3 goy RDYy goy_2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgoy_n1 goy CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgoy_n2 goy STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgoy_n3 goy RDYy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsety_p1 sety_n cy2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsety_p2 sety_n cy5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsety_p3 sety_n goy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsety_n1 sety_n cy2 sety_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ three in series drive the ck pfets
xsety_n2 sety_1 cy5 sety_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsety_n3 sety_2 goy VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrsty_p1 rsty_1 RDYy VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrsty_p2 rsty_n CLK rsty_1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrsty_n1 rsty_n RDYy VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ quick reset after rdyx
xrsty_n2 rsty_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqy_p1 qy_n CKy VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the hold fingers
xqy_p2 qy_n rsty_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xqy_n1 qy_n CKy qy_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqy_n2 qy_1 rsty_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcky_p1 CKy sety_n VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ ck edge about 100 ps into a comparator
xcky_p2 CKy qy_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ holds ck after the pulse
xcky_n1 CKy sety_n cky_1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xcky_n2 cky_1 qy_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends clksel

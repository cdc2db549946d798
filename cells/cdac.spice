.subckt cdac VDD VSS VREFP VREFN TOPP TOPN B5 B4 B3 B2 B1 B0

* bit 5, weight 32
* every bit is split into a buffered and an inverted copy of equal delay, so both sides move together.
* the driver wells sit on VREFP so that no junction forward-biases while VDD ramps under the references.
xinv5_p IP5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverting half of the split
xinv5_n IP5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg5_n IN5 VDD B5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, as slow as the inverter
xtg5_p IN5 VSS B5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp5_p GP5 IP5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of 5 into the driver, and of 5 from the split stage
xgp5_n GP5 IP5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn5_p GN5 IN5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn5_n GN5 IN5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrivep5_p BOTP5 GP5 VREFP VREFP sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ msb step within a quarter LSB 0.25 ns after it starts at tt
xdrivep5_n BOTP5 GP5 VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdriven5_p BOTN5 GN5 VREFP VREFP sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdriven5_n BOTN5 GN5 VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 4, weight 16
xinv4_p IP4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_n IP4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg4_n IN4 VDD B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg4_p IN4 VSS B4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4_p GP4 IP4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp4_n GP4 IP4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn4_p GN4 IN4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn4_n GN4 IN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrivep4_p BOTP4 GP4 VREFP VREFP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrivep4_n BOTP4 GP4 VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriven4_p BOTN4 GN4 VREFP VREFP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdriven4_n BOTN4 GN4 VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3, weight 8
xtg3_n GP3 VDD B3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, as slow as the inverter; 0.42 um left the msb step 60 ps longer at ss
xtg3_p GP3 VSS B3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_p GN3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv3_n GN3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrivep3_p BOTP3 GP3 VREFP VREFP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.625 um per unit, the time constant of the msb, so no bit trails the step
xdrivep3_n BOTP3 GP3 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriven3_p BOTN3 GN3 VREFP VREFP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdriven3_n BOTN3 GN3 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, weight 4
xtg2_n GP2 VDD B2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg2_p GP2 VSS B2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_p GN2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv2_n GN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrivep2_p BOTP2 GP2 VREFP VREFP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrivep2_n BOTP2 GP2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriven2_p BOTN2 GN2 VREFP VREFP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdriven2_n BOTN2 GN2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, weight 2
xtg1_n GP1 VDD B1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg1_p GP1 VSS B1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_p GN1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv1_n GN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrivep1_p BOTP1 GP1 VREFP VREFP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrivep1_n BOTP1 GP1 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriven1_p BOTN1 GN1 VREFP VREFP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdriven1_n BOTN1 GN1 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 0, weight 1
xtg0_n GP0 VDD B0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtg0_p GP0 VSS B0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_p GN0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv0_n GN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrivep0_p BOTP0 GP0 VREFP VREFP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrivep0_n BOTP0 GP0 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriven0_p BOTN0 GN0 VREFP VREFP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriven0_n BOTN0 GN0 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p side array, dummy on VSS
xcp5_0 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_1 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_2 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_3 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_4 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_5 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_6 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_7 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_8 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_9 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_10 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_11 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_12 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_13 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_14 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_15 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_16 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_17 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_18 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_19 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_20 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_21 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_22 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_23 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_24 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_25 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_26 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_27 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_28 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_29 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_30 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp5_31 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_0 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_1 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_2 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_3 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_4 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_5 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_6 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_7 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_8 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_9 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_10 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_11 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_12 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_13 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_14 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp4_15 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_0 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_1 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_2 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_3 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_4 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_5 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_6 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp3_7 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp2_0 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp2_1 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp2_2 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp2_3 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp1_0 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp1_1 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcp0_0 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcpd TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* n side array, dummy on VSS
xcn5_0 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_1 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_2 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_3 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_4 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_5 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_6 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_7 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_8 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_9 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_10 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_11 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_12 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_13 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_14 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_15 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_16 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_17 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_18 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_19 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_20 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_21 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_22 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_23 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_24 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_25 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_26 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_27 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_28 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_29 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_30 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn5_31 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_0 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_1 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_2 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_3 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_4 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_5 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_6 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_7 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_8 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_9 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_10 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_11 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_12 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_13 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_14 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn4_15 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_0 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_1 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_2 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_3 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_4 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_5 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_6 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn3_7 TOPN BOTN3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn2_0 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn2_1 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn2_2 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn2_3 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn1_0 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn1_1 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcn0_0 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xcnd TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* estimated wire loads
cwtopp TOPP VSS 10f $ estimated wire load, top plate grid and run to the comparator
cwtopn TOPN VSS 10f $ estimated wire load, top plate grid and run to the comparator
cwbotp5 BOTP5 VSS 6f $ estimated wire load
cwbotn5 BOTN5 VSS 6f $ estimated wire load
cwbotp4 BOTP4 VSS 3f $ estimated wire load
cwbotn4 BOTN4 VSS 3f $ estimated wire load

.ends cdac

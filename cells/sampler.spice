.subckt sampler VDD VSS CLK VINP VINN TOPP1 TOPP2 TOPP3 TOPP4 TOPN1 TOPN2 TOPN3 TOPN4

* clock phases
xclkb_p CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both gate pull-downs and the pump
xclkb_n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkd_p CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkd_n CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclkbd_p CLKBD CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkbd_n CLKBD CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charger gate pump
* the boot chargers are nmos on a pumped gate. a pmos charger gated by the boosted node would see
* vin + vdd across its oxide between the gate fall and the late reset of the low plate.
xpump_a PUMPA PUMPB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpump_b PUMPB PUMPA VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_a VDD VDD PUMPA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts the pump from power-up
xstart_b VDD VDD PUMPB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpumpcap_a CLKB PUMPA CLKB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 20 ff, lifts the charger gate about 1.4 v above vdd
xpumpcap_b CLKD PUMPB CLKD VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* p side booster
* the low-plate reset runs on the delayed clock. at the sampling edge this keeps the reset from pulling
* on the input through the input device, and at track start it holds the low plate at ground while the
* gate takes its first charge, which would otherwise drive the low plate and the pass gate below ground.
xboot_p BOOTLOP BOOTHIP BOOTLOP VSS sky130_fd_pr__nfet_01v8 w=10 l=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 650 ff, ten times the gate node load
xcharge_p VDD PUMPA BOOTHIP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boot capacitor in hold
xpass_p GATEP PASSP BOOTHIP BOOTHIP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the gate rise and with it the stress at track start
xpassoff_p PASSP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the raw clock so the pass device closes before the pull-down starts
xfollow_p PASSP GATEP BOOTLOP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkick_p PASSP CLK BOOTLOP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinput_p VINP GATEP BOOTLOP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input to the low plate
xreset_p BOOTLOP CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ delayed clock
xcascode_p GATEP VDD PULLP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the pull-down under vdd
xpull_p PULLP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the sampling edge

* p side switches on one gate node
xswitch_p1 TOPP1 GATEP VINP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ron under 200 ohm at 1.3 v and ss
xswitch_p2 TOPP2 GATEP VINP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch_p3 TOPP3 GATEP VINP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch_p4 TOPP4 GATEP VINP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* n side booster
xboot_n BOOTLON BOOTHIN BOOTLON VSS sky130_fd_pr__nfet_01v8 w=10 l=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 650 ff, ten times the gate load
xcharge_n VDD PUMPA BOOTHIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges in hold
xpass_n GATEN PASSN BOOTHIN BOOTHIN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the gate rise
xpassoff_n PASSN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the raw clock to close the pass device first
xfollow_n PASSN GATEN BOOTLON VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkick_n PASSN CLK BOOTLON VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinput_n VINN GATEN BOOTLON VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slows the boost step for stress
xreset_n BOOTLON CLKBD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ late so the input is not loaded while sampling
xcascode_n GATEN VDD PULLN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the pull-down under 1.8 v
xpull_n PULLN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the sampling edge

* n side switches on one gate node
xswitch_n1 TOPN1 GATEN VINN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ron under 200 ohm at 1.3 v
xswitch_n2 TOPN2 GATEN VINN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch_n3 TOPN3 GATEN VINN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch_n4 TOPN4 GATEN VINN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads
cwgatep GATEP VSS 15f $ estimated wire load, gate run across four dacs
cwgaten GATEN VSS 15f $ estimated wire load, gate run across four dacs
cwclkb CLKB VSS 5f $ estimated wire load

.ends sampler

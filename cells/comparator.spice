.subckt comparator VDD VSS CK INP INN OUTP OUTN RDY

* input pair and tail
xin_p1 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ w*l = 6 um2 per side for offset
xin_p2 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xin_n1 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xin_n2 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xtail tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ sets the first discharge

* cross-coupled pair
* The latch nfets carry as much offset as the input pair, so each is two 2 um devices.
xlat_np1 xp xn dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_np2 xp xn dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_nn1 xn xp dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_nn2 xn xp dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_pp1 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the losing node
xlat_pp2 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlat_pn1 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlat_pn2 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge
* The tail is pulled to VDD too, so the input pair is fully off while the top plates float. With
* a floating tail the input channels faded for tens of ns and a plate at 1.6 V moved by 59 mV at ss.
xpre_xp xp CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, loads xp
xpre_xn xn CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_dp dp CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores dp within 0.5 ns at ss
xpre_dn dn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre_tail tail CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ input pair fully off in precharge

* nand rs latch
* The node-driven nfets sit at the bottom of the stacks, so their gate load on xp and xn does not
* depend on the held decision. With them on top the comparator showed 1.8 mV of hysteresis.
xlp_p1 lp xp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latch speed against hysteresis
xlp_p2 lp ln VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp_n2 lp ln lps VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlp_n1 lps xp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln_p1 ln xn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xln_p2 ln lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln_n2 ln lp lns VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln_n1 lns xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers
xop_p OUTP ln VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux, selector and wire
xop_n OUTP ln VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p OUTN lp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as OUTP for a balanced latch
xon_n OUTN lp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node state, xpl high when xp is low and xph high when xp is high
xxpl_p xpl xp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xpl crosses the cell
xxpl_n xpl xp VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong nfet, trips below mid-rail
xxnl_p xnl xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxnl_n xnl xn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xxph_p xph xpl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxph_n xph xpl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxnh_p xnh xnl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxnh_n xnh xnl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* completion
* OUTP and OUTN are never high together, so OUTP alone stands for OUTP and not OUTN.
xup_p1 upn OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_p2 upn xpl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_p3 upn xnh VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_n1 upn OUTP up1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
xup_n2 up1 xpl up2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xup_n3 up2 xnh VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn_p1 dnn OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn_p2 dnn xnl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn_p3 dnn xph VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn_n1 dnn OUTN dn1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn_n2 dn1 xnl dn2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn_n3 dn2 xph VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrd_p1 rd upn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrd_p2 rd dnn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrd_n1 rd upn rds VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrd_n2 rds dnn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* setup delay
* The first stage is lengthened so that RDY trails OUTP and OUTN by more than 100 ps at ff, which
* covers a register setup and a mux in sar_logic.
xdl1_p rdd rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ setup margin
xdl1_n rdd rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2_p RDY rdd VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ or4 and selector inputs
xdl2_n RDY rdd VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

.ends comparator

.subckt comparator VDD VSS CK INP INN OUTP OUTN RDY

* input pair and tail
xin_p1 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ w*l = 6 um2 per side for offset
xin_p2 dp INP tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xin_n1 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xin_n2 dn INN tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xtail tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=6 ad=4.64 as=4.64 pd=35.5 ps=35.5 $ sets the first discharge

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
xpre_xp xp CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xp settled 0.5 ns into precharge at ss
xpre_xn xn CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_dp dp CK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ restores dp within 0.5 ns at ss
xpre_dn dn CK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpre_tail tail CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ input pair fully off in precharge

* node state, xpl high when xp is low and xph high when xp is high
* xpl and xnl must trip below mid-rail. With a higher trip point the common fall of xp and xn
* near balance pulled both outputs, and RDY came 83 ps after an output settled at ff.
xxpl_p xpl xp VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xxpl_n xpl xp VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xxnl_p xnl xn VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xxnl_n xnl xn VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xxph_p xph xpl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rises only in precharge
xxph_n xph xpl VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
xxnh_p xnh xnl VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxnh_n xnh xnl VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14

* output drivers and keeper
* Each output is pulled up from its own side and down from the other, so neither waits for the
* other as in an RS latch. The keeper holds both through precharge, when all four drivers are off.
xop_p OUTP xph VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sar_logic, selector and wire
xop_n OUTP xnl VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ falls before RDY, which only checks the rising output
xon_p OUTN xnh VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xon_n OUTN xpl VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xkp_p OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp_n OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn_p OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn_n OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* completion
* RDY needs the output and both StrongArm nodes to agree, so it never marks a held decision.
xup_p1 upn OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ sets how soon RDY falls in precharge
xup_p2 upn xpl VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xup_p3 upn xnh VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xup_n1 upn OUTP up1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_n2 up1 xpl up2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_n3 up2 xnh VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_p1 dnn OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn_p2 dnn xnl VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn_p3 dnn xph VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn_n1 dnn OUTN dn1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_n2 dn1 xnl dn2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_n3 dn2 xph VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* rdy driver
* The completion gates and this driver are the whole setup delay, so neither may be made faster.
* RDY trails the settled outputs by about 110 ps at ff.
xrd_p1 RDY upn VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 13 sar_logic inputs, both selectors and wire
xrd_p2 RDY dnn VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrd_n1 RDY upn rds VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrd_n2 rds dnn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends comparator

* what one slice hangs on its comparator's outputs: sar_logic gates, selector inputs and wire
.subckt comparator_load vdd vss outp outn rdy
xl_one rdy outp vss vss vss vss vdd vdd l_one sky130_fd_sc_hd__a22oi_2
xl_zero rdy outn vss vss vss vss vdd vdd l_zero sky130_fd_sc_hd__a22oi_1
xl_ready rdy vss vss vss vdd vss vss vdd vdd l_ready sky130_fd_sc_hd__o41ai_1
xl_odd rdy outn vss vss vss vss vss vdd vdd l_odd sky130_fd_sc_hd__a221oi_1
xl_dac1 rdy outn vss vss vdd vdd l_dac1 sky130_fd_sc_hd__nand2_1
xl_dac2 vdd rdy outn vss vss vss vss vdd vdd l_dac2 sky130_fd_sc_hd__a32oi_1
xl_dac3 vdd rdy outn vss vss vss vss vdd vdd l_dac3 sky130_fd_sc_hd__a32oi_1
xl_test rdy vss vdd vss vss vdd vdd l_test sky130_fd_sc_hd__o21a_1
xl_look3 rdy vss vdd vss vss vdd vdd l_look3 sky130_fd_sc_hd__o21a_1
xl_look5 rdy vss vdd vss vss vdd vdd l_look5 sky130_fd_sc_hd__o21a_1
xl_idle rdy vss vss vss vss vdd vdd l_idle sky130_fd_sc_hd__nor3_2
xl_trial1 rdy vss vss vss vss vdd vdd l_trial1 sky130_fd_sc_hd__o21ba_1
xl_trial3 rdy vss vss vss vss vdd vdd l_trial3 sky130_fd_sc_hd__o21ba_1
xl_selp selp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xl_seln selp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl_selrp selr rdy vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7
xl_selrn selr rdy vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
cwp outp vss 12f
cwn outn vss 12f
cwr rdy vss 12f
.ends

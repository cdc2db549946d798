.subckt lasar_core VDD VSS VINP VINN VREFP VREFN CLK D5 D4 D3 D2 D1 D0 DONE TEST TS1 TS2 TS3 TS4

* sampling and references
xsampler VDD VSS CLK VINP VINN TOPP1 TOPP2 TOPP3 TOPP4 TOPN1 TOPN2 TOPN3 TOPN4 sampler
xrefcap VREFP VREFN VSS refcap

* slices
xdac1 VDD VSS VREFP VREFN TOPP1 TOPN1 B1_5 B1_4 B1_3 B1_2 B1_1 B1_0 cdac
xdac2 VDD VSS VREFP VREFN TOPP2 TOPN2 B2_5 B2_4 B2_3 B2_2 B2_1 B2_0 cdac
xdac3 VDD VSS VREFP VREFN TOPP3 TOPN3 B3_5 B3_4 B3_3 B3_2 B3_1 B3_0 cdac
xdac4 VDD VSS VREFP VREFN TOPP4 TOPN4 B4_5 B4_4 B4_3 B4_2 B4_1 B4_0 cdac
xcomp1 VDD VSS CK1 TOPP1 TOPN1 OUTP1 OUTN1 RDY1 comparator
xcomp2 VDD VSS CK2 TOPP2 TOPN2 OUTP2 OUTN2 RDY2 comparator
xcomp3 VDD VSS CK3 TOPP3 TOPN3 OUTP3 OUTN3 RDY3 comparator
xcomp4 VDD VSS CK4 TOPP4 TOPN4 OUTP4 OUTN4 RDY4 comparator

* clock selectors
xselba VDD VSS CLK RDY3 RDY4 OUTP3 OUTP4 RDY1 RDY2 START STOP TEST TS1 TS2 CK1 CK2 clksel
xselab VDD VSS CLK RDY1 RDY2 OUTP1 OUTP2 RDY3 RDY4 STARTB STOPB TEST TS3 TS4 CK3 CK4 clksel

* registers and dac drive
xlogic VDD VSS CLK OUTP1 OUTP2 OUTP3 OUTP4 OUTN1 OUTN2 OUTN3 OUTN4 RDY1 RDY2 RDY3 RDY4
+ TEST TS1 TS2 TS3 TS4
+ B1_5 B1_4 B1_3 B1_2 B1_1 B1_0 B2_5 B2_4 B2_3 B2_2 B2_1 B2_0
+ B3_5 B3_4 B3_3 B3_2 B3_1 B3_0 B4_5 B4_4 B4_3 B4_2 B4_1 B4_0
+ D5 D4 D3 D2 D1 D0 DONE STOP START STARTB STOPB sar_logic

* estimated wire loads between blocks
cwclk CLK VSS 30f
cwstart START VSS 8f
cwstartb STARTB VSS 8f
cwstop STOP VSS 8f
cwstopb STOPB VSS 8f
cwck1 CK1 VSS 6f
cwck2 CK2 VSS 6f
cwck3 CK3 VSS 6f
cwck4 CK4 VSS 6f
cwrdy1 RDY1 VSS 12f
cwrdy2 RDY2 VSS 12f
cwrdy3 RDY3 VSS 12f
cwrdy4 RDY4 VSS 12f
cwoutp1 OUTP1 VSS 12f
cwoutp2 OUTP2 VSS 12f
cwoutp3 OUTP3 VSS 12f
cwoutp4 OUTP4 VSS 12f
cwoutn1 OUTN1 VSS 12f
cwoutn2 OUTN2 VSS 12f
cwoutn3 OUTN3 VSS 12f
cwoutn4 OUTN4 VSS 12f
cwb1_5 B1_5 VSS 6f
cwb1_4 B1_4 VSS 6f
cwb1_3 B1_3 VSS 6f
cwb1_2 B1_2 VSS 6f
cwb1_1 B1_1 VSS 6f
cwb1_0 B1_0 VSS 6f
cwb2_5 B2_5 VSS 6f
cwb2_4 B2_4 VSS 6f
cwb2_3 B2_3 VSS 6f
cwb2_2 B2_2 VSS 6f
cwb2_1 B2_1 VSS 6f
cwb2_0 B2_0 VSS 6f
cwb3_5 B3_5 VSS 6f
cwb3_4 B3_4 VSS 6f
cwb3_3 B3_3 VSS 6f
cwb3_2 B3_2 VSS 6f
cwb3_1 B3_1 VSS 6f
cwb3_0 B3_0 VSS 6f
cwb4_5 B4_5 VSS 6f
cwb4_4 B4_4 VSS 6f
cwb4_3 B4_3 VSS 6f
cwb4_2 B4_2 VSS 6f
cwb4_1 B4_1 VSS 6f
cwb4_0 B4_0 VSS 6f
.ends lasar_core

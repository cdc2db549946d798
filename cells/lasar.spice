.subckt lasar VDD VSS VINP VINN VREFP VREFN CLK D5 D4 D3 D2 D1 D0 DONE TEST TSEL1 TSEL0 TCK RST_N TDO
xcore VDD VSS VINP VINN VREFP VREFN CLK D5 D4 D3 D2 D1 D0 DONE TEST TS1 TS2 TS3 TS4 lasar_core
xctrl VDD VSS TEST TSEL1 TSEL0 TCK RST_N DONE D5 D4 D3 D2 D1 D0 TS1 TS2 TS3 TS4 TDO test_ctrl

* estimated wire loads
cwts1 TS1 VSS 10f
cwts2 TS2 VSS 10f
cwts3 TS3 VSS 10f
cwts4 TS4 VSS 10f
.ends lasar

.subckt refcap VREFP VREFN VSS

* nmos capacitors, gate on VREFP and channel on VREFN
* a pfet here would sit near threshold at 0.9 V and lose a third of its value at ss, so the nfet is used
xmos1 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58 $ 17.5 pf each
xmos2 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58
xmos3 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58
xmos4 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58
xmos5 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58
xmos6 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58
xmos7 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58
xmos8 VREFN VREFP VREFN VSS sky130_fd_pr__nfet_01v8 w=200 l=12 ad=58 as=58 pd=400.58 ps=400.58

* mim above the mos array
xmim1 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf each
xmim2 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmim3 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmim4 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmim5 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmim6 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmim7 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmim8 VREFP VREFN sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends refcap

.subckt string VDD VSS IN PS NS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
* source, four replica pfets under cascodes
* w/l 100 for a low saturation voltage at the top of the range
xsource1 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xsource2 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xsource3 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xsource4 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* short and narrow, so the string end sees a quarter of the source's drain capacitance
xtopcascode1 T25 PC TOP VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtopcascode2 T25 PC TOP VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtopcascode3 T25 PC TOP VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtopcascode4 T25 PC TOP VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* top cascode bias
* an eighth of a sink through 0.25 V of resistor under a diode of the cascode's density, so the
* sources sit 0.25 V below VDD; the resistor tracks the string's, which sets the current
xpcsink PC NS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58
xpcdiode PC PC PCTOP VDD sky130_fd_pr__pfet_01v8 w=3.12 l=0.5 ad=0.9 as=0.9 pd=6.82 ps=6.82
xpcshift VDD PCTOP VSS sky130_fd_pr__res_high_po w=0.69 l=110
xpcdecouple PC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* segments
xr24 T25 T24 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr23 T24 T23 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr22 T23 T22 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr21 T22 T21 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr20 T21 T20 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr19 T20 T19 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr18 T19 T18 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr17 T18 T17 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr16 T17 T16 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr15 T16 T15 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr14 T15 T14 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr13 T14 T13 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr11 T12 T11 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr10 T11 T10 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr9 T10 T9 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr8 T9 T8 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr7 T8 T7 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr6 T7 T6 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr5 T6 T5 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr4 T5 T4 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr3 T4 T3 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr2 T3 T2 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr1 T2 T1 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr0 T1 T0 VSS sky130_fd_pr__res_high_po w=5 l=1.28

* middle segment split at the input
* each half is two units in parallel, so both halves match the other segments
xupper1 T13 IN VSS sky130_fd_pr__res_high_po w=5 l=1.28
xupper2 T13 IN VSS sky130_fd_pr__res_high_po w=5 l=1.28
xlower1 IN T12 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xlower2 IN T12 VSS sky130_fd_pr__res_high_po w=5 l=1.28

* sink, four copies of the ns diode under cascodes
xsink1 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink2 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink3 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink4 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* short and narrow for a small drain at the string end
xbottomcascode1 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbottomcascode2 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbottomcascode3 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbottomcascode4 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom cascode bias
xncsource NC PS VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xncdiode NC NC NCLOW VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xncshift NCLOW VSS VSS sky130_fd_pr__res_high_po w=0.69 l=110
xncdecouple NC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

.subckt string VDD VSS IN PS NS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
* source, four replica pfets under cascodes
* w/l 100 for a low saturation voltage at the top of the range
xsource1 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xsource2 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xsource3 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xsource4 TOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* short and narrow, so the string end sees an eighth of the sources' drain width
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
xr19 T20 L19 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr18 L19 L18 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr17 L18 L17 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr16 L17 L16 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr15 L16 L15 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr14 L15 L14 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr13 L14 L13 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr11 L12 L11 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr10 L11 L10 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr9 L10 L9 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr8 L9 L8 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr7 L8 L7 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr6 L7 L6 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr5 L6 T5 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr4 T5 T4 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr3 T4 T3 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr2 T3 T2 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr1 T2 T1 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xr0 T1 T0 VSS sky130_fd_pr__res_high_po w=5 l=1.28

* tap delay equalisers
* the taps near the input would lead the far ones by up to 1.2 ns through the gate loads along the
* string, so each near tap drives its gates through the resistance that makes up its shortfall
xdelay6 L6 T6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.3
xdelay7 L7 T7 VSS sky130_fd_pr__res_high_po w=0.69 l=9.2
xdelay8 L8 T8 VSS sky130_fd_pr__res_high_po w=0.69 l=6.3
xdelay9 L9 T9 VSS sky130_fd_pr__res_high_po w=0.69 l=15.5
xdelay10 L10 T10 VSS sky130_fd_pr__res_high_po w=0.69 l=18.7
xdelay11 L11 T11 VSS sky130_fd_pr__res_high_po w=0.69 l=22.8
xdelay12 L12 T12 VSS sky130_fd_pr__res_high_po w=0.69 l=13.4
xdelay13 L13 T13 VSS sky130_fd_pr__res_high_po w=0.69 l=26.1
xdelay14 L14 T14 VSS sky130_fd_pr__res_high_po w=0.69 l=22.8
xdelay15 L15 T15 VSS sky130_fd_pr__res_high_po w=0.69 l=18.7
xdelay16 L16 T16 VSS sky130_fd_pr__res_high_po w=0.69 l=9.1
xdelay17 L17 T17 VSS sky130_fd_pr__res_high_po w=0.69 l=11.6
xdelay18 L18 T18 VSS sky130_fd_pr__res_high_po w=0.69 l=9.2
xdelay19 L19 T19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.3

* middle segment split at the input
* each half is two units in parallel, so both halves match the other segments
xupper1 L13 IN VSS sky130_fd_pr__res_high_po w=5 l=1.28
xupper2 L13 IN VSS sky130_fd_pr__res_high_po w=5 l=1.28
xlower1 IN L12 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xlower2 IN L12 VSS sky130_fd_pr__res_high_po w=5 l=1.28

* sink, four copies of the ns diode under cascodes
xsink1 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink2 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink3 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink4 BOTTOM NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* short and narrow, so the string end sees a sixth of the sinks' drain width
xbottomcascode1 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbottomcascode2 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbottomcascode3 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbottomcascode4 T0 NC BOTTOM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom cascode bias
* an eighth of a source through a diode of the cascode's density on 0.25 V of resistor
xncsource NC PS VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xncdiode NC NC NCLOW VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xncshift NCLOW VSS VSS sky130_fd_pr__res_high_po w=0.69 l=110
xncdecouple NC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

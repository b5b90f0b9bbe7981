.subckt cmref VDD VSS NB VCMD
* twice a folder side's load at half its current, seven quarter tails less four half bleed units,
* behind a cascode of half the width, so that the bleed units see the folders' drain voltage
xr1 VDD C1 VSS sky130_fd_pr__res_high_po w=2.85 l=24
xr2 C1 C2 VSS sky130_fd_pr__res_high_po w=2.85 l=24
xr3 C2 C3 VSS sky130_fd_pr__res_high_po w=2.85 l=24
xr4 C3 VCMD VSS sky130_fd_pr__res_high_po w=2.85 l=24
xcascode VCMD CG SUM VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink1 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xsink2 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xsink3 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xsink4 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xsink5 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xsink6 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xsink7 SUM NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.75 l=8 ad=1.96 as=1.96 pd=14.08 ps=14.08
xbleed1 SUM PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed2 SUM PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed3 SUM PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed4 SUM PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* own bleed and cascode biases, as in the core
xbleedsink PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 ad=3.92 as=3.92 pd=28.58 ps=28.58
xbleeddiode PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcgsink CG NB VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 ad=3.92 as=3.92 pd=28.58 ps=28.58
xcgdrop VDD CG VSS sky130_fd_pr__res_high_po w=1.41 l=32
xdecouple VCMD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

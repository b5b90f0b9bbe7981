.subckt cmref VDD VSS NB VCMD
* fourteen folder half loads at 15 uA drop the same as one folder load at its mean of 3.5 tails
xr1 VDD C1 VSS sky130_fd_pr__res_high_po w=2 l=10
xr2 C1 C2 VSS sky130_fd_pr__res_high_po w=2 l=10
xr3 C2 C3 VSS sky130_fd_pr__res_high_po w=2 l=10
xr4 C3 C4 VSS sky130_fd_pr__res_high_po w=2 l=10
xr5 C4 C5 VSS sky130_fd_pr__res_high_po w=2 l=10
xr6 C5 C6 VSS sky130_fd_pr__res_high_po w=2 l=10
xr7 C6 C7 VSS sky130_fd_pr__res_high_po w=2 l=10
xr8 C7 C8 VSS sky130_fd_pr__res_high_po w=2 l=10
xr9 C8 C9 VSS sky130_fd_pr__res_high_po w=2 l=10
xr10 C9 C10 VSS sky130_fd_pr__res_high_po w=2 l=10
xr11 C10 C11 VSS sky130_fd_pr__res_high_po w=2 l=10
xr12 C11 C12 VSS sky130_fd_pr__res_high_po w=2 l=10
xr13 C12 C13 VSS sky130_fd_pr__res_high_po w=2 l=10
xr14 C13 VCMD VSS sky130_fd_pr__res_high_po w=2 l=10
xsink VCMD NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdecouple VCMD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

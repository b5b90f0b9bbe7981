.subckt bias VDD VSS IBIAS NB
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nb filter
* nb fans out to about 60 gates, so a 10k and 1 pF filter keeps tail kickback off the master diode
xfilter IBIAS NB VSS sky130_fd_pr__res_high_po w=1 l=30
xdecouple NB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

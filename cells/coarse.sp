.subckt coarse VDD VSS PG NG NB OUTP OUTN
xstage PG NG OUTP OUTN NB VSS stage

* loads
* each side carries half a tail on average, so it gets fourteen folder half loads in series to sit at VCMD
xp1 VDD P1 VSS sky130_fd_pr__res_high_po w=2 l=10
xp2 P1 P2 VSS sky130_fd_pr__res_high_po w=2 l=10
xp3 P2 P3 VSS sky130_fd_pr__res_high_po w=2 l=10
xp4 P3 P4 VSS sky130_fd_pr__res_high_po w=2 l=10
xp5 P4 P5 VSS sky130_fd_pr__res_high_po w=2 l=10
xp6 P5 P6 VSS sky130_fd_pr__res_high_po w=2 l=10
xp7 P6 P7 VSS sky130_fd_pr__res_high_po w=2 l=10
xp8 P7 P8 VSS sky130_fd_pr__res_high_po w=2 l=10
xp9 P8 P9 VSS sky130_fd_pr__res_high_po w=2 l=10
xp10 P9 P10 VSS sky130_fd_pr__res_high_po w=2 l=10
xp11 P10 P11 VSS sky130_fd_pr__res_high_po w=2 l=10
xp12 P11 P12 VSS sky130_fd_pr__res_high_po w=2 l=10
xp13 P12 P13 VSS sky130_fd_pr__res_high_po w=2 l=10
xp14 P13 OUTP VSS sky130_fd_pr__res_high_po w=2 l=10
xn1 VDD N1 VSS sky130_fd_pr__res_high_po w=2 l=10
xn2 N1 N2 VSS sky130_fd_pr__res_high_po w=2 l=10
xn3 N2 N3 VSS sky130_fd_pr__res_high_po w=2 l=10
xn4 N3 N4 VSS sky130_fd_pr__res_high_po w=2 l=10
xn5 N4 N5 VSS sky130_fd_pr__res_high_po w=2 l=10
xn6 N5 N6 VSS sky130_fd_pr__res_high_po w=2 l=10
xn7 N6 N7 VSS sky130_fd_pr__res_high_po w=2 l=10
xn8 N7 N8 VSS sky130_fd_pr__res_high_po w=2 l=10
xn9 N8 N9 VSS sky130_fd_pr__res_high_po w=2 l=10
xn10 N9 N10 VSS sky130_fd_pr__res_high_po w=2 l=10
xn11 N10 N11 VSS sky130_fd_pr__res_high_po w=2 l=10
xn12 N11 N12 VSS sky130_fd_pr__res_high_po w=2 l=10
xn13 N12 N13 VSS sky130_fd_pr__res_high_po w=2 l=10
xn14 N13 OUTN VSS sky130_fd_pr__res_high_po w=2 l=10
.ends

.subckt coarse VDD VSS PG NG NB OUTP OUTN
xstage PG NG OUTP OUTN NB VSS stage

* loads
* 18 kohm a side and 8 kohm across keep the gain, and so the Miller load on the string taps, near 3
xp1 VDD P1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
xp2 P1 P2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
xp3 P2 OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
xn1 VDD N1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
xn2 N1 N2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
xn3 N2 OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
xacross OUTP OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=34.4
.ends

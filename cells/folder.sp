.subckt folder0 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB OUTP OUTN
* stages beyond the range give the end crossings the same neighbours as the middle ones
* falling stages have their outputs swapped
xp24n1 P24 N1 OUTN OUTP NB VSS stage
xp20n5 P20 N5 OUTP OUTN NB VSS stage
xp16n9 P16 N9 OUTN OUTP NB VSS stage
xp12n13 P12 N13 OUTP OUTN NB VSS stage
xp8n17 P8 N17 OUTN OUTP NB VSS stage
xp4n21 P4 N21 OUTP OUTN NB VSS stage
xp0n25 P0 N25 OUTN OUTP NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2 l=10
.ends

.subckt folder1 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB OUTP OUTN
xp23n2 P23 N2 OUTN OUTP NB VSS stage
xp19n6 P19 N6 OUTP OUTN NB VSS stage
xp15n10 P15 N10 OUTN OUTP NB VSS stage
xp11n14 P11 N14 OUTP OUTN NB VSS stage
xp7n18 P7 N18 OUTN OUTP NB VSS stage
xp3n22 P3 N22 OUTP OUTN NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2 l=10

* centring
* a whole stage with both drains on one load sinks one tail at the same tail voltage as the others,
* where a plain sink drew more, and the same stage with its tail off matches the other load's capacitance
xcentre P12 N13 OUTN OUTN NB VSS stage
xmatch P12 N13 OUTP OUTP VSS VSS stage
.ends

.subckt folder2 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB OUTP OUTN
xp22n3 P22 N3 OUTN OUTP NB VSS stage
xp18n7 P18 N7 OUTP OUTN NB VSS stage
xp14n11 P14 N11 OUTN OUTP NB VSS stage
xp10n15 P10 N15 OUTP OUTN NB VSS stage
xp6n19 P6 N19 OUTN OUTP NB VSS stage
xp2n23 P2 N23 OUTP OUTN NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2 l=10

* centring
xcentre P12 N13 OUTN OUTN NB VSS stage
xmatch P12 N13 OUTP OUTP VSS VSS stage
.ends

.subckt folder3 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB OUTP OUTN
xp25n0 P25 N0 OUTP OUTN NB VSS stage
xp21n4 P21 N4 OUTN OUTP NB VSS stage
xp17n8 P17 N8 OUTP OUTN NB VSS stage
xp13n12 P13 N12 OUTN OUTP NB VSS stage
xp9n16 P9 N16 OUTP OUTN NB VSS stage
xp5n20 P5 N20 OUTN OUTP NB VSS stage
xp1n24 P1 N24 OUTP OUTN NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2 l=10
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2 l=10
.ends

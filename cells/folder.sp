.subckt folder0 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG OUTP OUTN
* stages beyond the range give the end crossings the same neighbours as the middle ones
* falling stages have their outputs swapped
xp24n1 P24 N1 SUMN SUMP NB VSS stage
xp20n5 P20 N5 SUMP SUMN NB VSS stage
xp16n9 P16 N9 SUMN SUMP NB VSS stage
xp12n13 P12 N13 SUMP SUMN NB VSS stage
xp8n17 P8 N17 SUMN SUMP NB VSS stage
xp4n21 P4 N21 SUMP SUMN NB VSS stage
xp0n25 P0 N25 SUMN SUMP NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=24

* common-gate cascodes
* wide and short, so the summed pair drains sit at a low impedance and the load sees one small drain
xcascodep OUTP CG SUMP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascoden OUTN CG SUMN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleed, 80 uA a side, at the cascode sources where its capacitance sees 1/gm
xbleedp1 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp2 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp3 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp4 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn1 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn2 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn3 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn4 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

.subckt folder1 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG OUTP OUTN
xp23n2 P23 N2 SUMN SUMP NB VSS stage
xp19n6 P19 N6 SUMP SUMN NB VSS stage
xp15n10 P15 N10 SUMN SUMP NB VSS stage
xp11n14 P11 N14 SUMP SUMN NB VSS stage
xp7n18 P7 N18 SUMN SUMP NB VSS stage
xp3n22 P3 N22 SUMP SUMN NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=24

* common-gate cascodes
* wide and short, so the summed pair drains sit at a low impedance and the load sees one small drain
xcascodep OUTP CG SUMP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascoden OUTN CG SUMN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleed, 80 uA a side, at the cascode sources where its capacitance sees 1/gm
xbleedp1 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp2 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp3 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp4 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn1 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn2 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn3 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn4 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* centring
* a whole stage with both drains on one load sinks one tail at the same tail voltage as the others,
* where a plain sink drew more, and the same stage with its tail off matches the other load's capacitance
xcentre P0 N25 SUMN SUMN NB VSS stage
xmatch P0 N25 SUMP SUMP VSS VSS stage
.ends

.subckt folder2 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG OUTP OUTN
xp22n3 P22 N3 SUMN SUMP NB VSS stage
xp18n7 P18 N7 SUMP SUMN NB VSS stage
xp14n11 P14 N11 SUMN SUMP NB VSS stage
xp10n15 P10 N15 SUMP SUMN NB VSS stage
xp6n19 P6 N19 SUMN SUMP NB VSS stage
xp2n23 P2 N23 SUMP SUMN NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=24

* common-gate cascodes
* wide and short, so the summed pair drains sit at a low impedance and the load sees one small drain
xcascodep OUTP CG SUMP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascoden OUTN CG SUMN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleed, 80 uA a side, at the cascode sources where its capacitance sees 1/gm
xbleedp1 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp2 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp3 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp4 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn1 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn2 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn3 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn4 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* centring
* on the far taps of the other ends than in F1, so that both strings carry the same gate loads
xcentre P25 N0 SUMN SUMN NB VSS stage
xmatch P25 N0 SUMP SUMP VSS VSS stage
.ends

.subckt folder3 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG OUTP OUTN
xp25n0 P25 N0 SUMP SUMN NB VSS stage
xp21n4 P21 N4 SUMN SUMP NB VSS stage
xp17n8 P17 N8 SUMP SUMN NB VSS stage
xp13n12 P13 N12 SUMN SUMP NB VSS stage
xp9n16 P9 N16 SUMP SUMN NB VSS stage
xp5n20 P5 N20 SUMN SUMP NB VSS stage
xp1n24 P1 N24 SUMP SUMN NB VSS stage

* loads
xloadp1 VDD LOADP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadp2 LOADP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn1 VDD LOADN VSS sky130_fd_pr__res_high_po w=2.85 l=24
xloadn2 LOADN OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=24

* common-gate cascodes
* wide and short, so the summed pair drains sit at a low impedance and the load sees one small drain
xcascodep OUTP CG SUMP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascoden OUTN CG SUMN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleed, 80 uA a side, at the cascode sources where its capacitance sees 1/gm
xbleedp1 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp2 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp3 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedp4 SUMP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn1 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn2 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn3 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleedn4 SUMN PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

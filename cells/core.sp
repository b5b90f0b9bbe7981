.subckt core VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N VCMD
xfolder0 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG F0P F0N folder0
xfolder1 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG F1P F1N folder1
xfolder2 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG F2P F2N folder2
xfolder3 VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23 P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 NB PB CG F3P F3N folder3
xinterp VSS F0P F0N S1P S1N S2P S2N S3P S3N F1P F1N S5P S5N S6P S6N S7P S7N F2P F2N S9P S9N S10P S10N S11P S11N F3P F3N S13P S13N S14P S14N S15P S15N interp
xcmref VDD VSS NB VCMD cmref

* detector delay
* the folder outputs lead the ring taps by about 0.1 ns, so their detectors see them through 3.7 kohm
xdelay0p F0P S0P VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay0n F0N S0N VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay1p F1P S4P VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay1n F1N S4N VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay2p F2P S8P VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay2n F2N S8N VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay3p F3P S12P VSS sky130_fd_pr__res_high_po w=0.69 l=6.7
xdelay3n F3N S12N VSS sky130_fd_pr__res_high_po w=0.69 l=6.7

* bleed bias
* half a tail into a diode of the bleed units, decoupled to VDD against the folders' kickback
xbleedsink PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 ad=3.92 as=3.92 pd=28.58 ps=28.58
xbleeddiode PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbleeddecouple PB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cascode bias
* half a tail through 7.7 kohm holds the cascode gates 0.15 V below VDD
xcgsink CG NB VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=8 ad=3.92 as=3.92 pd=28.58 ps=28.58
xcgdrop VDD CG VSS sky130_fd_pr__res_high_po w=1.41 l=32
xcgdecouple CG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

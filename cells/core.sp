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

* wire loads
* taps run the height of the folder array
cw_p0 P0 VSS 10f
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_p3 P3 VSS 10f
cw_p4 P4 VSS 10f
cw_p5 P5 VSS 10f
cw_p6 P6 VSS 10f
cw_p7 P7 VSS 10f
cw_p8 P8 VSS 10f
cw_p9 P9 VSS 10f
cw_p10 P10 VSS 10f
cw_p11 P11 VSS 10f
cw_p12 P12 VSS 10f
cw_p13 P13 VSS 10f
cw_p14 P14 VSS 10f
cw_p15 P15 VSS 10f
cw_p16 P16 VSS 10f
cw_p17 P17 VSS 10f
cw_p18 P18 VSS 10f
cw_p19 P19 VSS 10f
cw_p20 P20 VSS 10f
cw_p21 P21 VSS 10f
cw_p22 P22 VSS 10f
cw_p23 P23 VSS 10f
cw_p24 P24 VSS 10f
cw_p25 P25 VSS 10f
cw_n0 N0 VSS 10f
cw_n1 N1 VSS 10f
cw_n2 N2 VSS 10f
cw_n3 N3 VSS 10f
cw_n4 N4 VSS 10f
cw_n5 N5 VSS 10f
cw_n6 N6 VSS 10f
cw_n7 N7 VSS 10f
cw_n8 N8 VSS 10f
cw_n9 N9 VSS 10f
cw_n10 N10 VSS 10f
cw_n11 N11 VSS 10f
cw_n12 N12 VSS 10f
cw_n13 N13 VSS 10f
cw_n14 N14 VSS 10f
cw_n15 N15 VSS 10f
cw_n16 N16 VSS 10f
cw_n17 N17 VSS 10f
cw_n18 N18 VSS 10f
cw_n19 N19 VSS 10f
cw_n20 N20 VSS 10f
cw_n21 N21 VSS 10f
cw_n22 N22 VSS 10f
cw_n23 N23 VSS 10f
cw_n24 N24 VSS 10f
cw_n25 N25 VSS 10f
* folder outputs cross to the ring
cw_f0p F0P VSS 10f
cw_f0n F0N VSS 10f
cw_f1p F1P VSS 10f
cw_f1n F1N VSS 10f
cw_f2p F2P VSS 10f
cw_f2n F2N VSS 10f
cw_f3p F3P VSS 10f
cw_f3n F3N VSS 10f
* ring taps to the detectors
cw_s1p S1P VSS 5f
cw_s1n S1N VSS 5f
cw_s2p S2P VSS 5f
cw_s2n S2N VSS 5f
cw_s3p S3P VSS 5f
cw_s3n S3N VSS 5f
cw_s5p S5P VSS 5f
cw_s5n S5N VSS 5f
cw_s6p S6P VSS 5f
cw_s6n S6N VSS 5f
cw_s7p S7P VSS 5f
cw_s7n S7N VSS 5f
cw_s9p S9P VSS 5f
cw_s9n S9N VSS 5f
cw_s10p S10P VSS 5f
cw_s10n S10N VSS 5f
cw_s11p S11P VSS 5f
cw_s11n S11N VSS 5f
cw_s13p S13P VSS 5f
cw_s13n S13N VSS 5f
cw_s14p S14P VSS 5f
cw_s14n S14N VSS 5f
cw_s15p S15P VSS 5f
cw_s15n S15N VSS 5f
.ends

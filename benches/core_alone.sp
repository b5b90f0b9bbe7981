Kawfold core alone, crossing, slope and bandwidth of transition 34 at the first folder output
.param vcm=1.0

* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
iibias VDD NB 20u
xmaster NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input at transition 34
vinp INP 0 dc 1.0125 ac 0.5
vinn INN 0 dc 0.9875 ac 0.5 180

* string taps at (k - 12.5) x 25 mV from each input, through about a mid-string tap's impedance
vp0 p0 INP dc -312.5m
rp0 p0 P0 500
vp1 p1 INP dc -287.5m
rp1 p1 P1 500
vp2 p2 INP dc -262.5m
rp2 p2 P2 500
vp3 p3 INP dc -237.5m
rp3 p3 P3 500
vp4 p4 INP dc -212.5m
rp4 p4 P4 500
vp5 p5 INP dc -187.5m
rp5 p5 P5 500
vp6 p6 INP dc -162.5m
rp6 p6 P6 500
vp7 p7 INP dc -137.5m
rp7 p7 P7 500
vp8 p8 INP dc -112.5m
rp8 p8 P8 500
vp9 p9 INP dc -87.5m
rp9 p9 P9 500
vp10 p10 INP dc -62.5m
rp10 p10 P10 500
vp11 p11 INP dc -37.5m
rp11 p11 P11 500
vp12 p12 INP dc -12.5m
rp12 p12 P12 500
vp13 p13 INP dc 12.5m
rp13 p13 P13 500
vp14 p14 INP dc 37.5m
rp14 p14 P14 500
vp15 p15 INP dc 62.5m
rp15 p15 P15 500
vp16 p16 INP dc 87.5m
rp16 p16 P16 500
vp17 p17 INP dc 112.5m
rp17 p17 P17 500
vp18 p18 INP dc 137.5m
rp18 p18 P18 500
vp19 p19 INP dc 162.5m
rp19 p19 P19 500
vp20 p20 INP dc 187.5m
rp20 p20 P20 500
vp21 p21 INP dc 212.5m
rp21 p21 P21 500
vp22 p22 INP dc 237.5m
rp22 p22 P22 500
vp23 p23 INP dc 262.5m
rp23 p23 P23 500
vp24 p24 INP dc 287.5m
rp24 p24 P24 500
vp25 p25 INP dc 312.5m
rp25 p25 P25 500
vn0 n0 INN dc -312.5m
rn0 n0 N0 500
vn1 n1 INN dc -287.5m
rn1 n1 N1 500
vn2 n2 INN dc -262.5m
rn2 n2 N2 500
vn3 n3 INN dc -237.5m
rn3 n3 N3 500
vn4 n4 INN dc -212.5m
rn4 n4 N4 500
vn5 n5 INN dc -187.5m
rn5 n5 N5 500
vn6 n6 INN dc -162.5m
rn6 n6 N6 500
vn7 n7 INN dc -137.5m
rn7 n7 N7 500
vn8 n8 INN dc -112.5m
rn8 n8 N8 500
vn9 n9 INN dc -87.5m
rn9 n9 N9 500
vn10 n10 INN dc -62.5m
rn10 n10 N10 500
vn11 n11 INN dc -37.5m
rn11 n11 N11 500
vn12 n12 INN dc -12.5m
rn12 n12 N12 500
vn13 n13 INN dc 12.5m
rn13 n13 N13 500
vn14 n14 INN dc 37.5m
rn14 n14 N14 500
vn15 n15 INN dc 62.5m
rn15 n15 N15 500
vn16 n16 INN dc 87.5m
rn16 n16 N16 500
vn17 n17 INN dc 112.5m
rn17 n17 N17 500
vn18 n18 INN dc 137.5m
rn18 n18 N18 500
vn19 n19 INN dc 162.5m
rn19 n19 N19 500
vn20 n20 INN dc 187.5m
rn20 n20 N20 500
vn21 n21 INN dc 212.5m
rn21 n21 N21 500
vn22 n22 INN dc 237.5m
rn22 n22 N22 500
vn23 n23 INN dc 262.5m
rn23 n23 N23 500
vn24 n24 INN dc 287.5m
rn24 n24 N24 500
vn25 n25 INN dc 312.5m
rn25 n25 N25 500

xcore VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20 P21 P22 P23
+ P24 P25 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24
+ N25 NB S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N
+ S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N VCMD core

* detector inputs, about 18 fF each on the kit's MIM
xload0p S0P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload0n S0N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload1p S1P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload1n S1N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload2p S2P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload2n S2N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload3p S3P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload3n S3N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload4p S4P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload4n S4N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload5p S5P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload5n S5N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload6p S6P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload6n S6N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload7p S7P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload7n S7N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload8p S8P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload8n S8N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload9p S9P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload9n S9N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload10p S10P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload10n S10N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload11p S11P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload11n S11N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload12p S12P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload12n S12N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload13p S13P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload13n S13N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload14p S14P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload14n S14N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload15p S15P VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xload15n S15N VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.control
set num_threads=1
save v(S0P) v(S0N)

* crossing from two points 2.5 mV either side of the ideal level
* each op makes a new plot, so the first point is kept in a variable
alter vinp dc = 1.01125
alter vinn dc = 0.98875
op
let below = v(S0P) - v(S0N)
set below = "$&below"
alter vinp dc = 1.01375
alter vinn dc = 0.98625
op
let above = v(S0P) - v(S0N)
let crossing = 22.5m + 5m * $below / ($below - above)
let error = (crossing - 25m) / 12.5m
let slope = (above - $below) / 5m
echo "crossing_error_lsb = $&error"
echo "slope_vv = $&slope"

* bandwidth at the crossing
let inp = 1.0 + crossing / 2
let inn = 1.0 - crossing / 2
alter vinp dc = $&inp
alter vinn dc = $&inn
op
ac dec 40 100k 10g
let gain = mag(v(S0P) - v(S0N))
meas ac gain_low find gain at=100k
let corner = gain_low / sqrt(2)
meas ac f3db when gain=corner fall=1
let bw = f3db / 1e6
echo "bw_mhz = $&bw"
rusage totalcputime
.endc
.end

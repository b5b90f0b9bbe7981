Kawfold reference loop gain
* The loop is broken between the replica top and the amplifier input by a
* 1 GH choke, which holds the operating point, and driven through 1 F.
.include ../cells/refgen.sp

* platform
vvdd VDD 0 {vdd}
vvss VSS 0 0
vsp sp 0 1.0
vsn sn 0 1.0
rsp sp INP 50
rsn sn INN 50
vref vref_source 0 0.625
rref vref_source VREF 100
iibias VDD IBIAS 20u
ribias VDD IBIAS 10meg

xbias VDD VSS IBIAS NB bias
xloop VDD VSS VREF NB PS NS SENSE AMPIN refloop
lbreak SENSE AMPIN 1g
cinject AMPIN drive 1
vdrive drive 0 dc 0 ac 1
xstringp VDD VSS INP PS NS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 P17 P18 P19 P20
+ P21 P22 P23 P24 P25 string
xstringn VDD VSS INN PS NS N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20
+ N21 N22 N23 N24 N25 string

.control
set num_threads=1
save v(SENSE) v(AMPIN)
ac dec 40 10 10g
let loop = v(SENSE)/v(AMPIN)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
meas ac gain_dc find loop_db at=10
let phase_dc = loop_phase[0]
let pm = phase_ugf - phase_dc + 180
let ugf_mhz = ugf/1e6
echo "loop_gain_db = $&gain_dc"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&pm"
rusage totalcputime
.endc
.end

.subckt refgen VDD VSS VREF NB PS NS
xloop VDD VSS VREF NB PS NS SENSE SENSE refloop
.ends

* the replica top and the amplifier input are separate pins so that a testbench can break the loop
.subckt refloop VDD VSS VREF NB PS NS SENSE AMPIN

* error amplifier
* lvt input pair, since an nfet_01v8 pair at 0.625 V would leave its tail in triode at ss_cold
xinp MIRROR AMPIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn PS VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xloadd MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloado PS MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp PS VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica source and string
* cascoded like the string sources, so the replica and string sources see the same drain voltage
xsource RTOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xcascode SENSE PC RTOP VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs24 SENSE R24 VSS refsegment
xs23 R24 R23 VSS refsegment
xs22 R23 R22 VSS refsegment
xs21 R22 R21 VSS refsegment
xs20 R21 R20 VSS refsegment
xs19 R20 R19 VSS refsegment
xs18 R19 R18 VSS refsegment
xs17 R18 R17 VSS refsegment
xs16 R17 R16 VSS refsegment
xs15 R16 R15 VSS refsegment
xs14 R15 R14 VSS refsegment
xs13 R14 R13 VSS refsegment
xs12 R13 R12 VSS refsegment
xs11 R12 R11 VSS refsegment
xs10 R11 R10 VSS refsegment
xs9 R10 R9 VSS refsegment
xs8 R9 R8 VSS refsegment
xs7 R8 R7 VSS refsegment
xs6 R7 R6 VSS refsegment
xs5 R6 R5 VSS refsegment
xs4 R5 R4 VSS refsegment
xs3 R4 R3 VSS refsegment
xs2 R3 R2 VSS refsegment
xs1 R2 R1 VSS refsegment
xs0 R1 VSS VSS refsegment

* sink bias
* a wide-swing cascoded diode, so the ns diode sits at the string sinks' drain voltage
xcopy CTOP PS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xcopycascode NS PC CTOP VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdiodecascode NS NC NSDRAIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode NSDRAIN NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* cascode biases, as in the strings
xpcsink PC NS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.18 as=2.18 pd=15.58 ps=15.58
xpcdiode PC PC PCTOP VDD sky130_fd_pr__pfet_01v8 w=3.12 l=0.5 ad=0.9 as=0.9 pd=6.82 ps=6.82
xpcshift VDD PCTOP VSS sky130_fd_pr__res_high_po w=0.69 l=110
xpcdecouple PC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xncsource NC PS VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xncdiode NC NC NCLOW VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xncshift NCLOW VSS VSS sky130_fd_pr__res_high_po w=0.69 l=110
xncdecouple NC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up
* with no current, ns sits at VSS and pc near VDD, which holds the cascodes off while the amplifier pulls ps
* low; the weak copy of the source then lifts wake and the kick pulls pc down, until ns holds wake low
xwakeload WAKE PS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwakesense WAKE NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick PC WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt refsegment TOP BOTTOM VSS
xu1 TOP U1 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xu2 U1 U2 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xu3 U2 U3 VSS sky130_fd_pr__res_high_po w=5 l=1.28
xu4 U3 BOTTOM VSS sky130_fd_pr__res_high_po w=5 l=1.28
.ends

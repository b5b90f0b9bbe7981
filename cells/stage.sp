.subckt stage PG NG OUTP OUTN NB VSS
* pair, 12.6 um2 for matching, w/l near 100 for weak inversion
xpg OUTN PG TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xng OUTP NG TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* tail, 30 uA
xtail TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

.subckt stage PG NG OUTP OUTN NB VSS
* pair, 12.6 um2 for matching, w/l near 100 for weak inversion
xpg OUTN PG TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xng OUTP NG TAIL VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* tail, 40 uA
* long, so that its current does not follow the tail node, which rises with the far stages' gates
xtail TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=8 ad=7.83 as=7.83 pd=54.58 ps=54.58
.ends

.subckt detector VDD VSS INP INN VCMD CAL CLK TRIM0 TRIM1 TRIM2 TRIM3 NB OUT

* calibration control
xcalinvn cal_b CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xcalinvp cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static

* input switches
* pfets alone are used because the input common mode sits between about 1.15 and 1.65 V, where an nfet does not pass
* every decision kicks both gates by about 60 mV, which settles through the switches before the next decision.
* a minimum switch is about 19 kohm at ss_cold, too slow for that, and the unsettled part differed between the
* input and calibration switches by their mismatch, so the trimmed offset did not hold in normal mode
xswinp gate_p CAL INP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 kohm at ss_cold, so the preamplifier gates settle from the latch kickback
xswinn gate_n CAL INN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 kohm at ss_cold, so the preamplifier gates settle from the latch kickback
xswcmp gate_p cal_b VCMD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the input switch
xswcmn gate_n cal_b VCMD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the input switch

* preamplifier
xprein pre_n gate_p pre_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.7 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8.4 um2 for offset, moderate inversion
xpreip pre_p gate_n pre_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.7 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8.4 um2 for offset, moderate inversion
xpreloadn VDD pre_n VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ 37 kohm, the latch pair stays in saturation
xpreloadp VDD pre_p VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ 37 kohm, the latch pair stays in saturation
* the shunt sets the gain by a ratio of resistors without moving the output common mode
xpreshunt pre_p pre_n VSS sky130_fd_pr__res_high_po w=0.69 l=214 $ 102 kohm, gain about 5.4 at tt

* preamplifier tail
* the trim step at the latch grows with the output common mode of the preamplifier, which follows the supply.
* part of the tail current flows through a resistor from the tail node, which follows the ring's common mode and
* so the supply, so the gain rises and the latch input level falls where the latch step would grow
xpretail pre_tail NB pre_degen VSS sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ low current density, so its share rises with temperature
xpredegen pre_degen VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41 $ 20 kohm, 12 uA at tt
xpreres pre_tail VSS VSS sky130_fd_pr__res_high_po w=0.69 l=83 $ 40 kohm, 16 uA at tt

* miller neutralization
* each input sees a cross-coupled capacitor a little larger than the pair's gate-drain overlap, which cancels most of the miller capacitance that the ring would otherwise drive
xneutp gate_p pre_p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 12 fF, scaled with the pair
xneutn gate_n pre_n sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 12 fF, scaled with the pair

* latch bias
* the latch current source takes NB through its own filter, so its clock kickback stays off the shared bias
xlatfilter NB latch_bias VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30 kohm with the capacitor below
xlatdecouple latch_bias VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF holds the gate through a decision

* strongarm latch
xlatsource latch_source latch_bias latch_degen VSS sky130_fd_pr__nfet_01v8 w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ degenerated source that limits the latch current
xlatdegen latch_degen VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.5 $ 2 kohm steadies the source current
xlattail latch_tail CLK latch_source VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, well above the source current
xlatinn int_n pre_p latch_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 for offset
xlatinp int_p pre_n latch_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 for offset
xlatnn latch_n latch_p int_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 for offset
xlatnp latch_p latch_n int_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2 for offset
xlatpn latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
xlatpp latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
xrstn latch_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within the 5 ns low phase
xrstp latch_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within the 5 ns low phase
xrstin int_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within the 5 ns low phase
xrstip int_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within the 5 ns low phase

* trim drivers
* each bit drives a capacitor on each integration node in opposite senses, so the total load stays the same at every code
xtrim0n trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with its capacitor
xtrim0p trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xtrim1n trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scaled with its capacitor
xtrim1p trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xtrim2n trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ scaled with its capacitor
xtrim2p trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ scaled with its capacitor
xtrim3n trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ scaled with its capacitor
xtrim3p trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ scaled with its capacitor
xtrimt0n trim0_t trim0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equals the bit 0 driver
xtrimt0p trim0_t trim0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equals the bit 0 driver
xtrimt1n trim1_t trim1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equals the bit 1 driver
xtrimt1p trim1_t trim1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ equals the bit 1 driver
xtrimt2n trim2_t trim2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ equals the bit 2 driver
xtrimt2p trim2_t trim2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ equals the bit 2 driver
xtrimt3n trim3_t trim3_b VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ equals the bit 3 driver
xtrimt3p trim3_t trim3_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ equals the bit 3 driver
xcaltn cal_t cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives the half units
xcaltp cal_t cal_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives the half units

* trim capacitors
* each is an nfet with its gate on an integration node and its source and drain on a control, so it is on while the control is low;
* a code step moves one unit from int_n to int_p
xcapp0 trim0_b int_p trim0_b VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one unit
xcapn0 trim0_t int_n trim0_t VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ one unit
xcapp1 trim1_b int_p trim1_b VSS sky130_fd_pr__nfet_01v8 w=2.18 l=0.15 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ two units, trimmed for even carries
xcapn1 trim1_t int_n trim1_t VSS sky130_fd_pr__nfet_01v8 w=2.18 l=0.15 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ two units, trimmed for even carries
xcapp2 trim2_b int_p trim2_b VSS sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=9.16 ps=9.16 $ four units, trimmed for even carries
xcapn2 trim2_t int_n trim2_t VSS sky130_fd_pr__nfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=9.16 ps=9.16 $ four units, trimmed for even carries
xcapp3 trim3_b int_p trim3_b VSS sky130_fd_pr__nfet_01v8 w=8.57 l=0.15 ad=2.485 as=2.485 pd=17.72 ps=17.72 $ eight units, trimmed for even carries
xcapn3 trim3_t int_n trim3_t VSS sky130_fd_pr__nfet_01v8 w=8.57 l=0.15 ad=2.485 as=2.485 pd=17.72 ps=17.72 $ eight units, trimmed for even carries
xcaphalfp cal_b int_p cal_b VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ half unit, on during calibration
xcaphalfn cal_t int_n cal_t VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ half unit, on after calibration

* latch node buffers
* both latch nodes are buffered before the sr latch, because a nand input loads its node by an amount that depends on the held state and gave the decision a memory of several mV
xbufn1n latch_n_b latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the latch
xbufn1p latch_n_b latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the latch
xbufn2n set_b latch_n_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one nand input
xbufn2p set_b latch_n_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one nand input
xbufp1n latch_p_b latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the latch
xbufp1p latch_p_b latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the latch
xbufp2n reset_b latch_p_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one nand input
xbufp2p reset_b latch_p_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one nand input

* sr latch
xsrqn1 q set_b q_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked, twice minimum
xsrqn2 q_stack q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked, twice minimum
xsrqp1 q set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xsrqp2 q q_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xsrbn1 q_b reset_b qb_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked, twice minimum
xsrbn2 qb_stack q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked, twice minimum
xsrbp1 q_b reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
xsrbp2 q_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum

* output buffer
xoutn OUT q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ like inv_1, drives the logic
xoutp OUT q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ like inv_1, drives the logic

.ends

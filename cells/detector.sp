.subckt detector VDD VSS INP INN VCMD CAL CLK TRIM0 TRIM1 TRIM2 TRIM3 NB OUT

* calibration control
xcalinvn cal_b CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xcalinvp cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static

* input switches
* pfets alone are used because the input common mode sits between 1.25 and 1.65 V, where an nfet does not pass
xswinp gate_p CAL INP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small junction load on the ring
xswinn gate_n CAL INN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small junction load on the ring
xswcmp gate_p cal_b VCMD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the input switch
xswcmn gate_n cal_b VCMD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the input switch

* preamplifier
xprein pre_n gate_p pre_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 um2 for offset, near weak inversion for gain
xpreip pre_p gate_n pre_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 um2 for offset, near weak inversion for gain
xpretail pre_tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA from NB
xpreloadn VDD pre_n VSS sky130_fd_pr__res_high_po w=1.41 l=140 $ 32 kohm, 0.5 V drop leaves the latch pair in saturation
xpreloadp VDD pre_p VSS sky130_fd_pr__res_high_po w=1.41 l=140 $ 32 kohm, 0.5 V drop leaves the latch pair in saturation

* miller neutralization
* each input sees a cross-coupled capacitor a little larger than the pair's gate-drain overlap, which cancels most of the miller capacitance that the ring would otherwise drive
xneutp gate_p pre_p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 4.5 fF
xneutn gate_n pre_n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 4.5 fF

* strongarm latch
xlattail latch_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision within 1 ns at tt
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
xtrim0n trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with its capacitor
xtrim0p trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xtrim1n trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scaled with its capacitor
xtrim1p trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static
xtrim2n trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ scaled with its capacitor
xtrim2p trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ scaled with its capacitor
xtrim3n trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ scaled with its capacitor
xtrim3p trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ scaled with its capacitor
* the fixed capacitor returns through an nfet equal to the bit 3 driver, because the driver resistance in series with a gate capacitor shrinks it during regeneration
xfixret fixed_return VDD VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ equals the bit 3 driver

* trim capacitors
* each is an nfet with its gate on the latch node and its source and drain on the control, so it is on while the control is low
xcap0 trim0_b latch_p trim0_b VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one unit, about 1.5 mV at tt
xcap1 trim1_b latch_p trim1_b VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ two units
xcap2 trim2_b latch_p trim2_b VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ four units
xcap3 trim3_b latch_p trim3_b VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ eight units
xcaphalf cal_b latch_p cal_b VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half unit, on during calibration
xcapfix fixed_return latch_n fixed_return VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ eight units, balances code 8
xcapoff VDD latch_n VDD VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ 7.5 units held off, matches the off bits at code 8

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

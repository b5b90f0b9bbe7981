.subckt clock VDD VSS CLK CLKL CLKD

* input stage
xinput CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkinv_4 $ a few fF on the 50 ohm source

* latch clock
xlatch0 CLKB VSS VSS VDD VDD CLKL sky130_fd_sc_hd__clkinv_16 $ two in parallel give 0.3 pF about 130 ps edges
xlatch1 CLKB VSS VSS VDD VDD CLKL sky130_fd_sc_hd__clkinv_16

* logic clock
xlogic CLKB VSS VSS VDD VDD CLKD sky130_fd_sc_hd__clkinv_2 $ root of the logic clock tree only

* wire load
cw_clkb CLKB VSS 5f $ local, between the four inverters
cw_clkl CLKL VSS 80f $ about 400 um along the detector row
cw_clkd CLKD VSS 30f $ about 150 um to the logic, plus its root buffer

.ends

* logic in d_cosim
* about a flop's clock-to-output delay; with the analog step held at or below it, the co-simulator posts
* its outputs without cutting back an analog step, which it cannot follow back in time
.model kawfold_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kawfold_cosim.vvp"] delay=300p
.model kawfold_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model kawfold_drive dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=30p t_fall=30p
.model kawfold_readout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* inputs, most significant bit first
alogic_in [OVER UNDER COARSE2 COARSE1 COARSE0 FINE15 FINE14 FINE13 FINE12 FINE11 FINE10 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 RSTN CLKD]
+ [logic_in22 logic_in21 logic_in20 logic_in19 logic_in18 logic_in17 logic_in16 logic_in15 logic_in14 logic_in13 logic_in12 logic_in11 logic_in10 logic_in9 logic_in8 logic_in7 logic_in6 logic_in5 logic_in4 logic_in3 logic_in2 logic_in1 logic_in0] kawfold_sense

* the icarus shim maps each port most significant bit first, and the output leaves in three ports
* of out[31:0], out[63:32] and out[73:64]
alogic [logic_in22 logic_in21 logic_in20 logic_in19 logic_in18 logic_in17 logic_in16 logic_in15 logic_in14 logic_in13 logic_in12 logic_in11 logic_in10 logic_in9 logic_in8 logic_in7 logic_in6 logic_in5 logic_in4 logic_in3 logic_in2 logic_in1 logic_in0]
+ [logic_out31 logic_out30 logic_out29 logic_out28 logic_out27 logic_out26 logic_out25 logic_out24 logic_out23 logic_out22 logic_out21 logic_out20 logic_out19 logic_out18 logic_out17 logic_out16
+ logic_out15 logic_out14 logic_out13 logic_out12 logic_out11 logic_out10 logic_out9 logic_out8 logic_out7 logic_out6 logic_out5 logic_out4 logic_out3 logic_out2 logic_out1 logic_out0
+ logic_out63 logic_out62 logic_out61 logic_out60 logic_out59 logic_out58 logic_out57 logic_out56 logic_out55 logic_out54 logic_out53 logic_out52 logic_out51 logic_out50 logic_out49 logic_out48
+ logic_out47 logic_out46 logic_out45 logic_out44 logic_out43 logic_out42 logic_out41 logic_out40 logic_out39 logic_out38 logic_out37 logic_out36 logic_out35 logic_out34 logic_out33 logic_out32
+ logic_out73 logic_out72 logic_out71 logic_out70 logic_out69 logic_out68 logic_out67 logic_out66 logic_out65 logic_out64] kawfold_cosim

* trims and cal, inverted here and restored by the kit inverters
adrive0 [logic_out8 logic_out9 logic_out10 logic_out11 logic_out12 logic_out13 logic_out14 logic_out15 logic_out16 logic_out17 logic_out18 logic_out19 logic_out20 logic_out21 logic_out22 logic_out23]
+ [TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 TRIMB7 TRIMB8 TRIMB9 TRIMB10 TRIMB11 TRIMB12 TRIMB13 TRIMB14 TRIMB15] kawfold_drive
adrive1 [logic_out24 logic_out25 logic_out26 logic_out27 logic_out28 logic_out29 logic_out30 logic_out31 logic_out32 logic_out33 logic_out34 logic_out35 logic_out36 logic_out37 logic_out38 logic_out39]
+ [TRIMB16 TRIMB17 TRIMB18 TRIMB19 TRIMB20 TRIMB21 TRIMB22 TRIMB23 TRIMB24 TRIMB25 TRIMB26 TRIMB27 TRIMB28 TRIMB29 TRIMB30 TRIMB31] kawfold_drive
adrive2 [logic_out40 logic_out41 logic_out42 logic_out43 logic_out44 logic_out45 logic_out46 logic_out47 logic_out48 logic_out49 logic_out50 logic_out51 logic_out52 logic_out53 logic_out54 logic_out55]
+ [TRIMB32 TRIMB33 TRIMB34 TRIMB35 TRIMB36 TRIMB37 TRIMB38 TRIMB39 TRIMB40 TRIMB41 TRIMB42 TRIMB43 TRIMB44 TRIMB45 TRIMB46 TRIMB47] kawfold_drive
adrive3 [logic_out56 logic_out57 logic_out58 logic_out59 logic_out60 logic_out61 logic_out62 logic_out63 logic_out64 logic_out65 logic_out66 logic_out67 logic_out68 logic_out69 logic_out70 logic_out71]
+ [TRIMB48 TRIMB49 TRIMB50 TRIMB51 TRIMB52 TRIMB53 TRIMB54 TRIMB55 TRIMB56 TRIMB57 TRIMB58 TRIMB59 TRIMB60 TRIMB61 TRIMB62 TRIMB63] kawfold_drive
adrive4 [logic_out7]
+ [CALB] kawfold_drive

xtrim0 TRIMB0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_1
xtrim1 TRIMB1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
xtrim2 TRIMB2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
xtrim3 TRIMB3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_1
xtrim4 TRIMB4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__inv_1
xtrim5 TRIMB5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__inv_1
xtrim6 TRIMB6 VSS VSS VDD VDD TRIM6 sky130_fd_sc_hd__inv_1
xtrim7 TRIMB7 VSS VSS VDD VDD TRIM7 sky130_fd_sc_hd__inv_1
xtrim8 TRIMB8 VSS VSS VDD VDD TRIM8 sky130_fd_sc_hd__inv_1
xtrim9 TRIMB9 VSS VSS VDD VDD TRIM9 sky130_fd_sc_hd__inv_1
xtrim10 TRIMB10 VSS VSS VDD VDD TRIM10 sky130_fd_sc_hd__inv_1
xtrim11 TRIMB11 VSS VSS VDD VDD TRIM11 sky130_fd_sc_hd__inv_1
xtrim12 TRIMB12 VSS VSS VDD VDD TRIM12 sky130_fd_sc_hd__inv_1
xtrim13 TRIMB13 VSS VSS VDD VDD TRIM13 sky130_fd_sc_hd__inv_1
xtrim14 TRIMB14 VSS VSS VDD VDD TRIM14 sky130_fd_sc_hd__inv_1
xtrim15 TRIMB15 VSS VSS VDD VDD TRIM15 sky130_fd_sc_hd__inv_1
xtrim16 TRIMB16 VSS VSS VDD VDD TRIM16 sky130_fd_sc_hd__inv_1
xtrim17 TRIMB17 VSS VSS VDD VDD TRIM17 sky130_fd_sc_hd__inv_1
xtrim18 TRIMB18 VSS VSS VDD VDD TRIM18 sky130_fd_sc_hd__inv_1
xtrim19 TRIMB19 VSS VSS VDD VDD TRIM19 sky130_fd_sc_hd__inv_1
xtrim20 TRIMB20 VSS VSS VDD VDD TRIM20 sky130_fd_sc_hd__inv_1
xtrim21 TRIMB21 VSS VSS VDD VDD TRIM21 sky130_fd_sc_hd__inv_1
xtrim22 TRIMB22 VSS VSS VDD VDD TRIM22 sky130_fd_sc_hd__inv_1
xtrim23 TRIMB23 VSS VSS VDD VDD TRIM23 sky130_fd_sc_hd__inv_1
xtrim24 TRIMB24 VSS VSS VDD VDD TRIM24 sky130_fd_sc_hd__inv_1
xtrim25 TRIMB25 VSS VSS VDD VDD TRIM25 sky130_fd_sc_hd__inv_1
xtrim26 TRIMB26 VSS VSS VDD VDD TRIM26 sky130_fd_sc_hd__inv_1
xtrim27 TRIMB27 VSS VSS VDD VDD TRIM27 sky130_fd_sc_hd__inv_1
xtrim28 TRIMB28 VSS VSS VDD VDD TRIM28 sky130_fd_sc_hd__inv_1
xtrim29 TRIMB29 VSS VSS VDD VDD TRIM29 sky130_fd_sc_hd__inv_1
xtrim30 TRIMB30 VSS VSS VDD VDD TRIM30 sky130_fd_sc_hd__inv_1
xtrim31 TRIMB31 VSS VSS VDD VDD TRIM31 sky130_fd_sc_hd__inv_1
xtrim32 TRIMB32 VSS VSS VDD VDD TRIM32 sky130_fd_sc_hd__inv_1
xtrim33 TRIMB33 VSS VSS VDD VDD TRIM33 sky130_fd_sc_hd__inv_1
xtrim34 TRIMB34 VSS VSS VDD VDD TRIM34 sky130_fd_sc_hd__inv_1
xtrim35 TRIMB35 VSS VSS VDD VDD TRIM35 sky130_fd_sc_hd__inv_1
xtrim36 TRIMB36 VSS VSS VDD VDD TRIM36 sky130_fd_sc_hd__inv_1
xtrim37 TRIMB37 VSS VSS VDD VDD TRIM37 sky130_fd_sc_hd__inv_1
xtrim38 TRIMB38 VSS VSS VDD VDD TRIM38 sky130_fd_sc_hd__inv_1
xtrim39 TRIMB39 VSS VSS VDD VDD TRIM39 sky130_fd_sc_hd__inv_1
xtrim40 TRIMB40 VSS VSS VDD VDD TRIM40 sky130_fd_sc_hd__inv_1
xtrim41 TRIMB41 VSS VSS VDD VDD TRIM41 sky130_fd_sc_hd__inv_1
xtrim42 TRIMB42 VSS VSS VDD VDD TRIM42 sky130_fd_sc_hd__inv_1
xtrim43 TRIMB43 VSS VSS VDD VDD TRIM43 sky130_fd_sc_hd__inv_1
xtrim44 TRIMB44 VSS VSS VDD VDD TRIM44 sky130_fd_sc_hd__inv_1
xtrim45 TRIMB45 VSS VSS VDD VDD TRIM45 sky130_fd_sc_hd__inv_1
xtrim46 TRIMB46 VSS VSS VDD VDD TRIM46 sky130_fd_sc_hd__inv_1
xtrim47 TRIMB47 VSS VSS VDD VDD TRIM47 sky130_fd_sc_hd__inv_1
xtrim48 TRIMB48 VSS VSS VDD VDD TRIM48 sky130_fd_sc_hd__inv_1
xtrim49 TRIMB49 VSS VSS VDD VDD TRIM49 sky130_fd_sc_hd__inv_1
xtrim50 TRIMB50 VSS VSS VDD VDD TRIM50 sky130_fd_sc_hd__inv_1
xtrim51 TRIMB51 VSS VSS VDD VDD TRIM51 sky130_fd_sc_hd__inv_1
xtrim52 TRIMB52 VSS VSS VDD VDD TRIM52 sky130_fd_sc_hd__inv_1
xtrim53 TRIMB53 VSS VSS VDD VDD TRIM53 sky130_fd_sc_hd__inv_1
xtrim54 TRIMB54 VSS VSS VDD VDD TRIM54 sky130_fd_sc_hd__inv_1
xtrim55 TRIMB55 VSS VSS VDD VDD TRIM55 sky130_fd_sc_hd__inv_1
xtrim56 TRIMB56 VSS VSS VDD VDD TRIM56 sky130_fd_sc_hd__inv_1
xtrim57 TRIMB57 VSS VSS VDD VDD TRIM57 sky130_fd_sc_hd__inv_1
xtrim58 TRIMB58 VSS VSS VDD VDD TRIM58 sky130_fd_sc_hd__inv_1
xtrim59 TRIMB59 VSS VSS VDD VDD TRIM59 sky130_fd_sc_hd__inv_1
xtrim60 TRIMB60 VSS VSS VDD VDD TRIM60 sky130_fd_sc_hd__inv_1
xtrim61 TRIMB61 VSS VSS VDD VDD TRIM61 sky130_fd_sc_hd__inv_1
xtrim62 TRIMB62 VSS VSS VDD VDD TRIM62 sky130_fd_sc_hd__inv_1
xtrim63 TRIMB63 VSS VSS VDD VDD TRIM63 sky130_fd_sc_hd__inv_1
xcal CALB VSS VSS VDD VDD CAL sky130_fd_sc_hd__inv_1

* readout
areadout [logic_out0 logic_out1 logic_out2 logic_out3 logic_out4 logic_out5 logic_out6 logic_out72 logic_out73]
+ [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VALID CALDONE CALFAULT] kawfold_readout

* tsense
* The FSM runs in d_cosim from build/sar_fsm_cosim.so. Its outputs reach the
* analog blocks through sky130_fd_sc_hd buffers on VDD, so the switches see
* real levels and edges.
.subckt tsense VDD VSS EN CLK IBIAS VPTAT CAL_DONE

* analog blocks
Xanalog VDD VSS EN IBIAS VPTAT D5 D4 D3 D2 D1 D0 HALF CAL PRESET CMPEN COMP PG PG tsense_analog

* FSM and its bridges
.model tsense_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model tsense_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model tsense_fsm d_cosim(simulation="$ROOT/build/sar_fsm_cosim.so")
Ain [EN COMP CLK] [en_d comp_d clk_d] tsense_logic_in
Afsm [en_d comp_d clk_d] [done_d cmpen_d preset_d cal_d half_d c5_d c4_d c3_d c2_d c1_d c0_d] tsense_fsm
Aout [done_d cmpen_d preset_d cal_d half_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [done_a cmpen_a preset_a cal_a half_a c5_a c4_a c3_a c2_a c1_a c0_a] tsense_logic_out

* output buffers on VDD
Xbdone done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
Xbcmpen cmpen_a VSS VSS VDD VDD CMPEN sky130_fd_sc_hd__buf_1
Xbpreset preset_a VSS VSS VDD VDD PRESET sky130_fd_sc_hd__buf_1
Xbcal cal_a VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbhalf half_a VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_1
Xbd5 c5_a VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_1
Xbd4 c4_a VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_1
Xbd3 c3_a VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_1
Xbd2 c2_a VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_1
Xbd1 c1_a VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_1
Xbd0 c0_a VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_1

* estimated wire loads of the logic nets
CWD5 D5 VSS 5f
CWD4 D4 VSS 5f
CWD3 D3 VSS 5f
CWD2 D2 VSS 5f
CWD1 D1 VSS 5f
CWD0 D0 VSS 5f
CWHALF HALF VSS 5f
CWCAL CAL VSS 10f
CWPRESET PRESET VSS 5f
CWCMPEN CMPEN VSS 5f
CWDONE CAL_DONE VSS 10f
.ends tsense

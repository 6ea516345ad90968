* Annexrail sequencer in d_cosim with its bridges and output buffers
* The deck must define .param vdd and include the sky130_fd_sc_hd cell netlist.

.subckt annexrail_ctrl CLK RST_N SLEEP WC3 WC2 WC1 WC0 VIN VSS
+ EA_EN PASS_EN PRESET THIN_EN READY

* Input bridges
* The threshold follows the bench supply at {vdd/2}. The 10 ps delay stands
* for the input wiring of the logic, which is far below the clock period.
.model annexrail_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP VSS)
+ %vd(WC3 VSS) %vd(WC2 VSS) %vd(WC1 VSS) %vd(WC0 VSS)]
+ [clk_d rst_n_d sleep_d wc3_d wc2_d wc1_d wc0_d] annexrail_ctrl_adc

* Sequencer
* The 0.4 ns output delay replaces the 1 ns default. It is the clock-to-output
* time of sky130_fd_sc_hd__dfrtp_1 at tt into 20 fF (0.37 ns falling, 0.43 ns rising).
.model annexrail_ctrl_seq d_cosim simulation="$ROOT/build/rtl/annexrail_seq_cosim.so"
+ delay=0.4n
asequencer [clk_d rst_n_d sleep_d wc3_d wc2_d wc1_d wc0_d]
+ [ea_en_d pass_en_d preset_d thin_en_d ready_d] annexrail_ctrl_seq

* Output bridges
.model annexrail_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
aoutputs [ea_en_d pass_en_d preset_d thin_en_d ready_d]
+ [%vd(ea_en_a VSS) %vd(pass_en_a VSS) %vd(preset_a VSS) %vd(thin_en_a VSS)
+ %vd(ready_a VSS)] annexrail_ctrl_dac

* Output buffers
xea_en_buffer   ea_en_a   VSS VSS VIN VIN EA_EN   sky130_fd_sc_hd__buf_2
xpass_en_buffer pass_en_a VSS VSS VIN VIN PASS_EN sky130_fd_sc_hd__buf_2
xpreset_buffer  preset_a  VSS VSS VIN VIN PRESET  sky130_fd_sc_hd__buf_2
xthin_en_buffer thin_en_a VSS VSS VIN VIN THIN_EN sky130_fd_sc_hd__buf_2
xready_buffer   ready_a   VSS VSS VIN VIN READY   sky130_fd_sc_hd__buf_2

.ends annexrail_ctrl

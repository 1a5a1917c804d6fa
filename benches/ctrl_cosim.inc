* SLEEP CONTROLLER FOR BENCHES
* The controller's RTL runs in Icarus through d_cosim. Build the vvp files
* with make cosim before a run. An ngspice process can run one Icarus
* simulation, once, so a deck holds one of these and one tran, with no
* op or second analysis before it.

.subckt ctrl_cosim CLK RST_N SLEEP_REQ SLEEP PRE WL_EN VDDC VSS
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP_REQ VSS)] [clk_d rst_n_d sleep_req_d] ctrl_adc
acosim [clk_d rst_n_d sleep_req_d] [sleep_d ~pre_d wl_en_d] ctrl_rtl
adac [sleep_d pre_d wl_en_d] [sleep_a pre_a wl_en_a] ctrl_dac
* kit buffers, so that the pins see real edges and drive
xsleep SLEEP sleep_a VDDC VSS sg13g2_buf_2
xpre PRE pre_a VDDC VSS sg13g2_buf_2
xwl_en WL_EN wl_en_a VDDC VSS sg13g2_buf_2

.model ctrl_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/damrow_ctrl_cosim.vvp"]
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f
.ends ctrl_cosim

* Starts asleep (SLEEP high, PRE and WL_EN low) at the operating point and
* at time 0, and wakes when SLEEP_REQ is sampled low. RST_N must be high
* from time 0.
.subckt ctrl_cosim_asleep CLK RST_N SLEEP_REQ SLEEP PRE WL_EN VDDC VSS
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP_REQ VSS)] [clk_d rst_n_d sleep_req_d] ctrl_adc
acosim [clk_d rst_n_d sleep_req_d] [~sleep_d pre_d wl_en_d] ctrl_rtl
adac [sleep_d pre_d wl_en_d] [sleep_a pre_a wl_en_a] ctrl_dac
* kit buffers, so that the pins see real edges and drive
xsleep SLEEP sleep_a VDDC VSS sg13g2_buf_2
xpre PRE pre_a VDDC VSS sg13g2_buf_2
xwl_en WL_EN wl_en_a VDDC VSS sg13g2_buf_2

.model ctrl_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/damrow_ctrl_cosim_asleep.vvp"]
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f
.ends ctrl_cosim_asleep

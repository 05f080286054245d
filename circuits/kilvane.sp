* Kilvane macro
.subckt kilvane VIN VOUT GND VREF IBIAS VDDL CLK EN READY CODE4 CODE3 CODE2 CODE1 CODE0

* input buffers
xin_clk CLK_L CLK VDDL GND sg13g2_buf_2
xin_en EN_L EN VDDL GND sg13g2_buf_2
xin_cmp CMP_L CMP VDDL GND sg13g2_buf_2
xin_limit LIMIT_L LIMIT VDDL GND sg13g2_buf_2

* calibration logic
* Use one threshold and no undefined band, because a clock that passes through x
* would give the Verilog two rising edges (0 to x, then x to 1).
aadc [CLK_L EN_L CMP_L LIMIT_L] [clk_d en_d cmp_d limit_d] kilvane_adc
actrl [clk_d en_d cmp_d limit_d]
+ [run_d pre_mid_d pre_high_d mil_d strobe_d ss_byp_d ready_d t4_d t3_d t2_d t1_d t0_d]
+ kilvane_logic
adac [run_d pre_mid_d pre_high_d mil_d strobe_d ss_byp_d ready_d t4_d t3_d t2_d t1_d t0_d]
+ [RUN_A PRE_MID_A PRE_HIGH_A MIL_A STROBE_A SS_BYP_A READY_A T4_A T3_A T2_A T1_A T0_A]
+ kilvane_dac
.model kilvane_adc adc_bridge in_low=0.6 in_high=0.6
.model kilvane_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kilvane_ctrl.vvp"]
.model kilvane_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=2n t_fall=2n

* output drivers
xout_run RUN RUN_A VDDL GND sg13g2_buf_2
xout_pre_mid PRE_MID PRE_MID_A VDDL GND sg13g2_buf_2
xout_pre_high PRE_HIGH PRE_HIGH_A VDDL GND sg13g2_buf_2
xout_mil MIL MIL_A VDDL GND sg13g2_buf_2
xout_strobe STROBE STROBE_A VDDL GND sg13g2_buf_2
xout_ss_byp SS_BYP SS_BYP_A VDDL GND sg13g2_buf_2
xout_t4 T4 T4_A VDDL GND sg13g2_buf_2
xout_t3 T3 T3_A VDDL GND sg13g2_buf_2
xout_t2 T2 T2_A VDDL GND sg13g2_buf_2
xout_t1 T1 T1_A VDDL GND sg13g2_buf_2
xout_t0 T0 T0_A VDDL GND sg13g2_buf_2

* pin drivers
xpin_ready READY READY_A VDDL GND sg13g2_buf_2
xpin_code4 CODE4 T4_A VDDL GND sg13g2_buf_2
xpin_code3 CODE3 T3_A VDDL GND sg13g2_buf_2
xpin_code2 CODE2 T2_A VDDL GND sg13g2_buf_2
xpin_code1 CODE1 T1_A VDDL GND sg13g2_buf_2
xpin_code0 CODE0 T0_A VDDL GND sg13g2_buf_2

* regulator
* EN goes straight from the pin so that the bias starts with it.
xreg VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP LIMIT regulator
.ends kilvane

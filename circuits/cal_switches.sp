* Kilvane calibration switches
.subckt cal_switches VIN GND VREF FB INP INN OUT CMP_IN LAG VBN VBP RUN_H RUNB_H PRE_MID_H PRE_MIDB_H
+ PRE_HIGH_H PRE_HIGHB_H SS_BYP_H SS_BYPB_H HOLD_H HOLDB_H OPEN_H OPENB_H

* INP to VREF in calibration, to FB when running
* sized for about 1 kOhm, small beside the divider's 25 kOhm
xinp_ref_n INP RUNB_H VREF GND sg13_hv_nmos w=4u l=0.45u ng=2
xinp_ref_p INP RUN_H VREF VIN sg13_hv_pmos w=4u l=0.4u ng=2
xinp_fb_n INP RUN_H FB GND sg13_hv_nmos w=4u l=0.45u ng=2
xinp_fb_p INP RUNB_H FB VIN sg13_hv_pmos w=4u l=0.4u ng=2

* INN to VREF in calibration, to the soft-start node when running
xinn_ref_n INN RUNB_H VREF GND sg13_hv_nmos w=4u l=0.45u ng=2
xinn_ref_p INN RUN_H VREF VIN sg13_hv_pmos w=4u l=0.4u ng=2
xinn_ss_n INN RUN_H SS GND sg13_hv_nmos w=4u l=0.45u ng=2
xinn_ss_p INN RUNB_H SS VIN sg13_hv_pmos w=4u l=0.4u ng=2

* soft start, 400 kOhm and 5 pF for 2 us
* 5 pF keeps the OTA's 0.2 pF input a small load, and is most of the area
xss_r VREF SS GND rppd w=0.5u l=770u
xss_c1 SS GND cap_cmim w=40.8u l=40.8u
xss_c2 SS GND cap_cmim w=40.8u l=40.8u

* discharge while RUN is low
xss_clear SS RUNB_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* resistor bypass, opened by the logic or by a restart
* Two switches in series leave SS at VREF through about 1 kOhm, quiet at 100 kHz.
xss_byp_n BYP SS_BYP_H VREF GND sg13_hv_nmos w=8u l=0.45u ng=2
xss_byp_p BYP SS_BYPB_H VREF VIN sg13_hv_pmos w=8u l=0.4u ng=2
xss_open_n SS OPENB_H BYP GND sg13_hv_nmos w=8u l=0.45u ng=2
xss_open_p SS OPEN_H BYP VIN sg13_hv_pmos w=8u l=0.4u ng=2

* soft start held near ground in a restart, so that the next ramp starts from the bottom
xss_hold SS HOLD_H GND GND sg13_hv_nmos w=1u l=1u ng=1

* OUT preset to VMID
* Minimum devices to keep charge and capacitance off OUT. The PMOS is twice the NMOS
* so that their channel charges roughly cancel when the switch opens.
xmid_n OUT PRE_MID_H VREF GND sg13_hv_nmos w=1u l=0.45u ng=1
xmid_p OUT PRE_MIDB_H VREF VIN sg13_hv_pmos w=2u l=0.4u ng=1

* high preset level, VIN less a follower's Vsg at 20 uA
* The diode copies the buffer's follower and draws current only while PRE_HIGH is set.
xvph_diode VPH VPH VIN VIN sg13_hv_pmos w=20u l=0.4u ng=4
xvph_mirror VPH VBN VPHS GND sg13_hv_nmos w=20u l=2u ng=10
xvph_enable VPHS PRE_HIGH_H GND GND sg13_hv_nmos w=4u l=0.45u ng=1
xvph_hold VPHS HOLD_H GND GND sg13_hv_nmos w=4u l=0.45u ng=1

* OUT and LAG preset high
* PMOS alone, since VPH is within a volt of VIN. The LAG switch charges Cp (40 pF) in the one cycle.
xhigh_out OUT PRE_HIGHB_H VPH VIN sg13_hv_pmos w=2u l=0.4u ng=1
xhigh_lag LAG PRE_HIGHB_H VPH VIN sg13_hv_pmos w=8u l=0.4u ng=2

* OUT and LAG held high in a restart, so that the pass device is off while it waits
xhold_lag LAG HOLDB_H VPH VIN sg13_hv_pmos w=8u l=0.4u ng=2
xhold_out OUT HOLDB_H VPH VIN sg13_hv_pmos w=2u l=0.4u ng=1

* light-load level of OUT, from replicas of the pass device and the follower
* The pass replica carries 4 uA at the pass device's density at 35 uA, and the follower
* replica 1 uA/um as the follower does at light load, so LIGHT follows OUT at 10 uA.
xlight_pass LIGHT_GATE LIGHT_GATE VIN VIN sg13_hv_pmos w=570u l=0.5u ng=57
xlight_follow LIGHT LIGHT LIGHT_GATE LIGHT_GATE sg13_hv_pmos w=4u l=0.4u ng=1
xlight_mirror LIGHT VBN LIGHT_RUN GND sg13_hv_nmos w=4u l=2u ng=2
xlight_run LIGHT_RUN RUN_H LIGHT_RAMP GND sg13_hv_nmos w=2u l=0.45u ng=1
xlight_ramp LIGHT_RAMP SS_BYPB_H GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xlight_open LIGHT_RAMP OPEN_H GND GND sg13_hv_nmos w=2u l=0.45u ng=1

* LAG to the light-load level while RUN is high and SS_BYP low
* The ramp's charging current drags Cp down through Rp while the amplifier is saturated.
* Left below OUT's light-load level at the bypass, LAG held VOUT 20 to 26 mV high for
* 15 us at ff_hot, at the overshoot sink's threshold.
xlag_ramp_p1 LAG RUNB_H LAG_RAMP_P VIN sg13_hv_pmos w=4u l=0.4u ng=2
xlag_ramp_p2 LAG_RAMP_P SS_BYP_H LIGHT VIN sg13_hv_pmos w=4u l=0.4u ng=2
xlag_ramp_n1 LAG RUN_H LAG_RAMP_N GND sg13_hv_nmos w=4u l=0.45u ng=2
xlag_ramp_n2 LAG_RAMP_N SS_BYPB_H LIGHT GND sg13_hv_nmos w=4u l=0.45u ng=2

* LAG to the light-load level in a restart's ramp, from the hold's end to the bypass
xlag_open_p1 LAG OPENB_H LAG_OPEN_P VIN sg13_hv_pmos w=4u l=0.4u ng=2
xlag_open_p2 LAG_OPEN_P HOLD_H LIGHT VIN sg13_hv_pmos w=4u l=0.4u ng=2
xlag_open_n1 LAG OPEN_H LAG_OPEN_N GND sg13_hv_nmos w=4u l=0.45u ng=2
xlag_open_n2 LAG_OPEN_N HOLDB_H LIGHT GND sg13_hv_nmos w=4u l=0.45u ng=2

* LAG to VMID while RUN and PRE_HIGH are both low
xlag_n1 LAG RUNB_H LAGM GND sg13_hv_nmos w=4u l=0.45u ng=2
xlag_n2 LAGM PRE_HIGHB_H VREF GND sg13_hv_nmos w=4u l=0.45u ng=2
xlag_p1 LAG RUN_H LAGM VIN sg13_hv_pmos w=4u l=0.4u ng=2
xlag_p2 LAGM PRE_HIGH_H VREF VIN sg13_hv_pmos w=4u l=0.4u ng=2

* comparator input, on OUT in calibration and on VREF when running
* minimum devices, to keep OUT's own capacitance low
xcmp_out_n CMP_IN RUNB_H OUT GND sg13_hv_nmos w=1u l=0.45u ng=1
xcmp_out_p CMP_IN RUN_H OUT VIN sg13_hv_pmos w=1u l=0.4u ng=1
xcmp_ref_n CMP_IN RUN_H VREF GND sg13_hv_nmos w=1u l=0.45u ng=1
xcmp_ref_p CMP_IN RUNB_H VREF VIN sg13_hv_pmos w=1u l=0.4u ng=1
.ends cal_switches

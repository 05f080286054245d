Kilvane sequencer: logic through d_cosim, level shifters and a model comparator
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/kilvane.sp
.global target
.csparam vdd={vdd}
.csparam vlogic={vlogic}

* Stand-in for the regulator: its level shifters, TG loads and a model OTA and comparator
* The OTA integrates 6.5 nA per unit of differential residual into 1 pF. A code step moves one
* unit from FOLD_B to FOLD_A, two units of differential current, so OUT moves 13 mV a code in
* the one-cycle integration. The offset takes v(target) codes to null, not an integer. The half
* unit adds to FOLD_B while RUN is low and to FOLD_A once it is high, so the search stops at
* floor(target + 1/4) and leaves target - 1/4 - code, within half a step, while regulating.
.subckt regulator VIN VOUT GND VREF IBIAS VDDL EN RUN PRE_MID PRE_HIGH MIL STROBE SS_BYP
+ T4 T3 T2 T1 T0 CMP LIMIT
xls_en VIN VDDL GND EN EN_H ENB_H level_up
xls_run VIN VDDL GND RUN RUN_H RUNB_H level_up
xls_pre_mid VIN VDDL GND PRE_MID PRE_MID_H PRE_MIDB_H level_up
xls_pre_high VIN VDDL GND PRE_HIGH PRE_HIGH_H PRE_HIGHB_H level_up
xls_mil VIN VDDL GND MIL MIL_H MILB_H level_up
xls_strobe VIN VDDL GND STROBE STROBE_H STROBEB_H level_up
xls_ss_byp VIN VDDL GND SS_BYP SS_BYP_H SS_BYPB_H level_up
xls_t4 VIN VDDL GND T4 T4_H TB4_H level_up
xls_t3 VIN VDDL GND T3 T3_H TB3_H level_up
xls_t2 VIN VDDL GND T2 T2_H TB2_H level_up
xls_t1 VIN VDDL GND T1 T1_H TB1_H level_up
xls_t0 VIN VDDL GND T0 T0_H TB0_H level_up
xls_cmp VIN VDDL GND Q CMP level_down

* limit flag, low, since no load current flows in the stand-in
rlimit LIMIT GND 1meg

* TG gate loads
cl_en EN_H GND 50f
cl_enb ENB_H GND 50f
cl_run RUN_H GND 50f
cl_runb RUNB_H GND 50f
cl_pm PRE_MID_H GND 50f
cl_pmb PRE_MIDB_H GND 50f
cl_ph PRE_HIGH_H GND 50f
cl_phb PRE_HIGHB_H GND 50f
cl_mil MIL_H GND 50f
cl_milb MILB_H GND 50f
cl_str STROBE_H GND 50f
cl_strb STROBEB_H GND 50f
cl_ss SS_BYP_H GND 50f
cl_ssb SS_BYPB_H GND 50f
cl_t4 T4_H GND 50f
cl_t3 T3_H GND 50f
cl_t2 T2_H GND 50f
cl_t1 T1_H GND 50f
cl_t0 T0_H GND 50f
cl_tb4 TB4_H GND 50f
cl_tb3 TB3_H GND 50f
cl_tb2 TB2_H GND 50f
cl_tb1 TB1_H GND 50f
cl_tb0 TB0_H GND 50f
rbias IBIAS GND 100k
rvout VOUT GND 1meg

* model OTA output, preset to VMID and clamped 0.5 V either side
bota GND OUTM i = 6.5n * (2*v(target) + 0.5 - u(v(RUN_H)-v(VIN)/2)
+ - 2*(16*u(v(T4_H)-v(VIN)/2) + 8*u(v(T3_H)-v(VIN)/2) + 4*u(v(T2_H)-v(VIN)/2)
+ + 2*u(v(T1_H)-v(VIN)/2) + u(v(T0_H)-v(VIN)/2)))
cout OUTM GND 1p
spre OUTM VREF PRE_MID_H GND preset
vclamp_hi CLAMP_HI VREF 0.5
vclamp_lo VREF CLAMP_LO 0.5
dclamp_hi OUTM CLAMP_HI clamp
dclamp_lo CLAMP_LO OUTM clamp
.model preset sw vt=1.45 vh=0.1 ron=1k roff=1e12
.model clamp d is=1e-15

* model comparator: decides on the strobe's rising edge, latch holds Q
bdiff DIFF GND v = v(OUTM) - v(VREF)
bclk STRN GND v = v(STROBE_H) - v(VIN)/2
acmp [DIFF STRN] [diff_d strobe_d] cmp_in
aff diff_d strobe_d null null q_d qb_d cmp_latch
aq [q_d] [Q_A] cmp_out
rq Q_A Q 2k
cq Q GND 10f
.model cmp_in adc_bridge in_low=0 in_high=0
.model cmp_latch d_dff clk_delay=1n
.model cmp_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends regulator

* supplies and reference
vvin VIN 0 {vdd}
vvddl VDDL 0 {vlogic}
vvref VREF 0 1.27

* clock, stopped from 95.2 us
vclk_raw CLK_RAW 0 pulse(0 {vlogic} 0.5u 2n 2n 0.498u 1u)
vclk_gate CLK_GATE 0 pwl(0 1 95.2u 1 95.21u 0)
bclk CLK_SRC 0 v = v(CLK_RAW) * v(CLK_GATE)
rclk CLK_SRC CLK 1k

* enable three times with offsets of 3.3, 15.5 and 27.8 codes, off, then on without a clock
* The fractions pick both roundings: 3.3 and 15.5 give their floor, 27.8 gives 28.
ven EN_SRC 0 pwl(0 0 2.23u 0 2.232u {vlogic} 31.37u {vlogic} 31.372u 0
+ 33.61u 0 33.612u {vlogic} 62.37u {vlogic} 62.372u 0 64.61u 0 64.612u {vlogic}
+ 95.6u {vlogic} 95.602u 0 96.4u 0 96.402u {vlogic})
ren EN_SRC EN 1k
vtarget target 0 pwl(0 3.3 32u 3.3 32.01u 15.5 63u 15.5 63.01u 27.8)

* macro with pin loads
xdut VIN VOUT 0 VREF IBIAS VDDL CLK EN READY CODE4 CODE3 CODE2 CODE1 CODE0 kilvane
cvout VOUT 0 10n
cready READY 0 20f
ccode4 CODE4 0 20f
ccode3 CODE3 0 20f
ccode2 CODE2 0 20f
ccode1 CODE1 0 20f
ccode0 CODE0 0 20f

.control
set num_threads=1
save i(vvin) v(EN) v(READY) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ v(xdut.xreg.run_h) v(xdut.xreg.pre_mid_h) v(xdut.xreg.pre_high_h) v(xdut.xreg.strobe_h)
+ v(xdut.xreg.t4_h) v(xdut.xreg.t3_h) v(xdut.xreg.t2_h) v(xdut.xreg.t1_h) v(xdut.xreg.t0_h)
+ v(xdut.run) v(xdut.pre_mid) v(xdut.strobe) v(xdut.t4) v(xdut.mil) v(xdut.xreg.mil_h)
+ v(xdut.xreg.ss_byp_h) v(xdut.ss_byp) v(xdut.xreg.q) v(xdut.cmp) v(target)
tran 20n 101u

* thresholds
let high = vdd/2
let low = vlogic/2

* codes found, read with READY high
let code_pins = 16*(v(CODE4) gt low) + 8*(v(CODE3) gt low) + 4*(v(CODE2) gt low)
+ + 2*(v(CODE1) gt low) + (v(CODE0) gt low)
meas tran code_a find code_pins at=30u
meas tran code_b find code_pins at=62u
meas tran code_c find code_pins at=93u
echo "code_found = $&code_a"
echo "code_found = $&code_b"
echo "code_found = $&code_c"

* each code against floor(target + 1/4), and the residual left while regulating
meas tran target_a find v(target) at=30u
meas tran target_b find v(target) at=62u
meas tran target_c find v(target) at=93u
let expected_a = floor(target_a + 0.25)
let expected_b = floor(target_b + 0.25)
let expected_c = floor(target_c + 0.25)
let residual_a = target_a - 0.25 - code_a
let residual_b = target_b - 0.25 - code_b
let residual_c = target_c - 0.25 - code_c
let code_error = max(max(abs(code_a - expected_a), abs(code_b - expected_b)), abs(code_c - expected_c))
let residual_max = max(max(abs(residual_a), abs(residual_b)), abs(residual_c))
echo "code_expected = $&expected_a"
echo "code_expected = $&expected_b"
echo "code_expected = $&expected_c"
echo "residual_codes = $&residual_a"
echo "residual_codes = $&residual_b"
echo "residual_codes = $&residual_c"
echo "code_error = $&code_error"
echo "residual_max_codes = $&residual_max"

* release and ready after EN
meas tran en_a when v(EN)=$&low rise=1
meas tran en_b when v(EN)=$&low rise=2
meas tran en_c when v(EN)=$&low rise=3
meas tran run_a when v(xdut.xreg.run_h)=$&high rise=1
meas tran run_b when v(xdut.xreg.run_h)=$&high rise=2
meas tran run_c when v(xdut.xreg.run_h)=$&high rise=3
meas tran ready_a when v(READY)=$&low rise=1
meas tran ready_b when v(READY)=$&low rise=2
meas tran ready_c when v(READY)=$&low rise=3
foreach run a b c
  let t_release = (run_$run - en_$run)*1e6
  let ready_us = (ready_$run - en_$run)*1e6
  echo "t_release_us = $&t_release"
  echo "ready_us = $&ready_us"
end

* level shifter delays, 50% to 50%
meas tran s_in_r when v(xdut.strobe)=$&low rise=1
meas tran s_out_r when v(xdut.xreg.strobe_h)=$&high rise=1
meas tran s_in_f when v(xdut.strobe)=$&low fall=1
meas tran s_out_f when v(xdut.xreg.strobe_h)=$&high fall=1
meas tran m_in_r when v(xdut.pre_mid)=$&low rise=1
meas tran m_out_r when v(xdut.xreg.pre_mid_h)=$&high rise=1
meas tran m_in_f when v(xdut.pre_mid)=$&low fall=1
meas tran m_out_f when v(xdut.xreg.pre_mid_h)=$&high fall=1
meas tran r_in_r when v(xdut.run)=$&low rise=1
meas tran r_out_r when v(xdut.xreg.run_h)=$&high rise=1
meas tran t_in_f when v(xdut.t4)=$&low fall=1
meas tran t_out_f when v(xdut.xreg.t4_h)=$&high fall=1
let up_delay = max(max(max(abs(s_out_r-s_in_r), abs(s_out_f-s_in_f)), max(abs(m_out_r-m_in_r),
+ abs(m_out_f-m_in_f))), max(abs(r_out_r-r_in_r), abs(t_out_f-t_in_f)))*1e9
echo "level_up_delay_ns = $&up_delay"
let edge_lo = 0.1*vdd
let edge_hi = 0.9*vdd
meas tran up_edge trig v(xdut.xreg.strobe_h) val=$&edge_lo rise=1 targ v(xdut.xreg.strobe_h) val=$&edge_hi rise=1
let up_edge_ns = up_edge*1e9
echo "level_up_edge_ns = $&up_edge_ns"
meas tran q_r when v(xdut.xreg.q)=$&high rise=1
meas tran cmp_r when v(xdut.cmp)=$&low rise=1
meas tran q_f when v(xdut.xreg.q)=$&high fall=1
meas tran cmp_f when v(xdut.cmp)=$&low fall=1
let down_delay = max(abs(cmp_r - q_r), abs(cmp_f - q_f))*1e9
echo "level_down_delay_ns = $&down_delay"

* static current of the level shifters, all quiet after READY
meas tran vin_quiet avg i(vvin) from=29u to=30u
let static_na = abs(vin_quiet)*1e9
echo "static_vin_na = $&static_na"

* off at once when EN drops, in the middle of a cycle
meas tran off_at when v(EN)=$&low fall=1
meas tran run_off when v(xdut.xreg.run_h)=$&high fall=1
let t_off = (run_off - off_at)*1e9
echo "t_off_ns = $&t_off"
meas tran ready_left find v(READY) at=31.5u
meas tran mil_left find v(xdut.xreg.mil_h) at=31.5u
meas tran ss_left find v(xdut.xreg.ss_byp_h) at=31.5u
meas tran code_left find code_pins at=31.5u
let left_on = (ready_left gt low) + (mil_left gt high) + (ss_left gt high) + (code_left gt 0)
echo "controls_left_on = $&left_on"

* held without a clock
meas tran run_held find v(xdut.xreg.run_h) at=100.9u
meas tran ready_held find v(READY) at=100.9u
meas tran pre_mid_held find v(xdut.xreg.pre_mid_h) at=100.9u
let moved_no_clock = (run_held gt high) + (ready_held gt low) + (pre_mid_held gt high)
echo "moved_without_clock = $&moved_no_clock"

* strobes, and the closest move of a control on OUT to any strobe
let n = length(time)
let now = time[1,n-1]
let strobe_bit = v(xdut.xreg.strobe_h) gt high
let strobe_rise = strobe_bit[1,n-1] gt strobe_bit[0,n-2]
let strobes = mean(strobe_rise)*length(strobe_rise)
echo "strobes = $&strobes"
let moves = 0*now
foreach node xdut.xreg.run_h xdut.xreg.pre_mid_h xdut.xreg.pre_high_h xdut.xreg.t4_h xdut.xreg.t3_h xdut.xreg.t2_h xdut.xreg.t1_h xdut.xreg.t0_h
  let bit = v($node) gt high
  let moves = moves + (bit[1,n-1] ne bit[0,n-2])
end
let guard = 1
let k = 0
repeat 10
  let k = k + 1
  meas tran strobe_at when v(xdut.xreg.strobe_h)=$&high rise=$&k
  let nearest = vecmin(abs(now - strobe_at) + (moves eq 0))
  let guard = min(guard, nearest)
end
let guard_ns = guard*1e9
echo "strobe_guard_ns = $&guard_ns"
.endc
.end

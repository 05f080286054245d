cal_switches testbench
* supplies and bias
vdd vin 0 {vdd}
vddb vinb 0 {vdd}
ibias vinb ibias 2u
xbias vinb 0 ibias vinb 0 vbn vbp bias

* reference through 1 kOhm, FB as the divider's 25 kOhm Thevenin source
vref refs 0 1.27
rref refs vref 1k
vfb fbs 0 1.27
rfb fbs fb 25k

* controls with 2 ns edges through 1 kOhm, as from a level shifter
* calibration to 6 us (PRE_MID opens at 3 us), PRE_HIGH 5 to 6 us, RUN from 6 us, SS_BYP from 18 us
vrun runs 0 pwl(0 0 6u 0 6.002u {vdd})
vrunb runbs 0 pwl(0 {vdd} 6u {vdd} 6.002u 0)
vmid mids 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vmidb midbs 0 pwl(0 0 3u 0 3.002u {vdd})
vhigh highs 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
vhighb highbs 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd})
vbyp byps 0 pwl(0 0 18u 0 18.002u {vdd})
vbypb bypbs 0 pwl(0 {vdd} 18u {vdd} 18.002u 0)
rrun runs run_h 1k
rrunb runbs runb_h 1k
rmid mids mid_h 1k
rmidb midbs midb_h 1k
rhigh highs high_h 1k
rhighb highbs highb_h 1k
rbyp byps byp_h 1k
rbypb bypbs bypb_h 1k

* loads: OTA inputs, OUT's integrating node, Cp on LAG, the comparator on CMP_IN
cinp inp 0 0.2p
cinn inn 0 0.2p
cout out 0 1p
clag lag vin 40p
xcmp vin 0 cmp_in vref strobe q qb comparator
cq q 0 5f
cqb qb 0 5f

* one strobe at 0.3 us, because the comparator's latch starts metastable at the operating point
vstrobe strobes 0 pwl(0 0 0.3u 0 0.302u {vdd} 0.5u {vdd} 0.502u 0)
rstrobe strobes strobe 200

* test currents of 1 uA for the on-resistances
itout 0 out pwl(0 0 2u 0 2.01u 1u 2.5u 1u 2.51u 0)
itinp 0 inp pwl(0 0 2u 0 2.01u 1u 2.5u 1u 2.51u 0 8u 0 8.01u 1u 8.5u 1u 8.51u 0)
itinn 0 inn pwl(0 0 2u 0 2.01u 1u 2.5u 1u 2.51u 0 20u 0 20.01u 1u 20.5u 1u 20.51u 0)

xdut vin 0 vref fb inp inn out cmp_in lag vbn vbp run_h runb_h mid_h midb_h high_h highb_h byp_h bypb_h
+ 0 vin 0 vin cal_switches

.control
set num_threads=1
save v(vref) v(fb) v(inp) v(inn) v(out) v(lag) v(cmp_in) v(xdut.ss) v(xdut.vph) i(vdd)
tran 2n 22u

* on-resistances from the 1 uA steps, against the VREF pin
meas tran out0 find v(out) at=1.99u
meas tran out1 find v(out) at=2.49u
meas tran inp0 find v(inp) at=1.99u
meas tran inp1 find v(inp) at=2.49u
meas tran inn0 find v(inn) at=1.99u
meas tran inn1 find v(inn) at=2.49u
meas tran refa0 find v(vref) at=1.99u
meas tran refa1 find v(vref) at=2.49u
meas tran fbinp0 find v(inp) at=7.99u
meas tran fbinp1 find v(inp) at=8.49u
meas tran fb0 find v(fb) at=7.99u
meas tran fb1 find v(fb) at=8.49u
meas tran ssinn0 find v(inn) at=19.99u
meas tran ssinn1 find v(inn) at=20.49u
meas tran ref0 find v(vref) at=19.99u
meas tran ref1 find v(vref) at=20.49u
let ron_out_kohm = ((out1 - refa1) - (out0 - refa0)) / 1e-6 / 1e3
let ron_inp_ref_kohm = ((inp1 - refa1) - (inp0 - refa0)) / 1e-6 / 1e3
let ron_inn_ref_kohm = ((inn1 - refa1) - (inn0 - refa0)) / 1e-6 / 1e3
let ron_inp_fb_kohm = ((fbinp1 - fb1) - (fbinp0 - fb0)) / 1e-6 / 1e3
let ron_inn_ss_kohm = ((ssinn1 - ref1) - (ssinn0 - ref0)) / 1e-6 / 1e3
echo "ron_out_kohm = $&ron_out_kohm"
echo "ron_inp_ref_kohm = $&ron_inp_ref_kohm"
echo "ron_inn_ref_kohm = $&ron_inn_ref_kohm"
echo "ron_inp_fb_kohm = $&ron_inp_fb_kohm"
echo "ron_inn_ss_kohm = $&ron_inn_ss_kohm"

* OUT preset opening at 3 us: step after 300 ns, once the comparator's input filter has shared it, then drift over 1 us
meas tran outa find v(out) at=2.99u
meas tran outb find v(out) at=3.3u
meas tran outc find v(out) at=4.3u
let inject_mv = 1e3 * (outb - outa)
let leak_mv = 1e3 * (outc - outb)
echo "inject_mv = $&inject_mv"
echo "leak_mv = $&leak_mv"

* high preset level and where OUT and LAG got to
meas tran vph_v find v(xdut.vph) at=5.95u
meas tran outhigh find v(out) at=5.95u
meas tran laghigh find v(lag) at=5.95u
let out_high_err_mv = 1e3 * (outhigh - vph_v)
let lag_high_err_mv = 1e3 * (laghigh - vph_v)
echo "vph_v = $&vph_v"
echo "out_high_err_mv = $&out_high_err_mv"
echo "lag_high_err_mv = $&lag_high_err_mv"

* soft-start time constant from RUN at 6 us
meas tran ssend find v(xdut.ss) at=17.9u
meas tran vref_run find v(vref) at=17.9u
let ss63 = 0.632 * vref_run
meas tran tss when v(xdut.ss)=ss63 rise=1 td=6.001u
let tau_ss_us = 1e6 * (tss - 6.001e-6)
echo "tau_ss_us = $&tau_ss_us"

* LAG held at VMID in calibration
meas tran lagcal find v(lag) at=4.9u
meas tran refcal find v(vref) at=4.9u
let lag_hold_mv = 1e3 * (lagcal - refcal)
echo "lag_hold_mv = $&lag_hold_mv"

* supply current: calibration, high preset, running
meas tran ical avg i(vdd) from=3.5u to=4.9u
meas tran ihigh avg i(vdd) from=5.6u to=5.95u
meas tran irun avg i(vdd) from=20.6u to=21.9u
let idd_cal_na = -1e9 * ical
let idd_high_ua = -1e6 * ihigh
let idd_run_na = -1e9 * irun
echo "idd_cal_na = $&idd_cal_na"
echo "idd_high_ua = $&idd_high_ua"
echo "idd_run_na = $&idd_run_na"
.endc
.end

* Kilvane restart after a short
.subckt restart VIN GND LIMIT_H ENABLE_H RUN_H RUNB_H VBN VBP HOLD_H HOLDB_H OPEN_H OPENB_H REPORT_H

* qualifying timer, discharged while the limit's flag is high
* About 5 us from VIN to the set threshold, and about 2 us back once the flag falls.
xqual_cap QUALIFY GND cap_cmim w=31u l=31u
xqual_sink QUALIFY LIMIT_H QUAL_ENABLE GND sg13_hv_nmos w=1u l=0.45u ng=1
xqual_enable QUAL_ENABLE ENABLE_H QUAL_SINK GND sg13_hv_nmos w=1u l=0.45u ng=1
xqual_unit QUAL_SINK VBN GND GND sg13_hv_nmos w=1u l=3u ng=1
xqual_source QUAL_SOURCE VBP VIN VIN sg13_hv_pmos w=4u l=2u ng=1
xqual_charge QUALIFY LIMIT_H QUAL_SOURCE VIN sg13_hv_pmos w=1u l=0.4u ng=1
xqual_run QUALIFY RUN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xqual_off QUALIFY ENABLE_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* set once the flag has held, below an NMOS threshold
xset_p SET QUALIFY VIN VIN sg13_hv_pmos w=1u l=2u ng=1
xset_n SET QUALIFY GND GND sg13_hv_nmos w=4u l=0.45u ng=1
xsetb_p SETB SET VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xsetb_n SETB SET GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* wait and ramp timer, pulled to VIN while set, then discharged at a quarter of a unit
* The hold ends about 7 us after the flag falls, and the bypass closes 12 to 18 us
* later, more than six time constants of the soft start. The timer rests at ground,
* because a weak PMOS source resting with no drain-source voltage stopped the
* regulator's operating point.
xwait_cap WAIT GND cap_cmim w=55u l=55u
xwait_set WAIT SETB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xwait_unit WAIT VBN GND GND sg13_hv_nmos w=1u l=4u ng=1
xwait_run WAIT RUNB_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* hold while the wait timer is above VIN less a PMOS threshold
xhold_p HOLDB_SLOW WAIT VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xhold_n HOLDB_SLOW WAIT GND GND sg13_hv_nmos w=1u l=2u ng=1
xhold_mid_p HOLD_H HOLDB_SLOW VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xhold_mid_n HOLD_H HOLDB_SLOW GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xholdb_p HOLDB_H HOLD_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xholdb_n HOLDB_H HOLD_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* open while the wait timer is above an NMOS threshold
xopen_p OPENB_SLOW WAIT VIN VIN sg13_hv_pmos w=1u l=2u ng=1
xopen_n OPENB_SLOW WAIT GND GND sg13_hv_nmos w=4u l=0.45u ng=1
xopen_mid_p OPEN_H OPENB_SLOW VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xopen_mid_n OPEN_H OPENB_SLOW GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xopenb_p OPENB_H OPEN_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xopenb_n OPENB_H OPEN_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* flag to the logic, raised by the limit or by the hold
* The logic then sees LIMIT held through a hold, so with CLK running it always starts its
* own retry, whichever of the two acts first.
xreportb_p1 REPORT_STACK LIMIT_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xreportb_p2 REPORTB HOLD_H REPORT_STACK VIN sg13_hv_pmos w=2u l=0.4u ng=1
xreportb_n1 REPORTB LIMIT_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xreportb_n2 REPORTB HOLD_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xreport_p REPORT_H REPORTB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xreport_n REPORT_H REPORTB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends restart

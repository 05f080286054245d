* Kilvane lag-node tracking through the soft start
.subckt lag_track VIN GND LIGHT LIGHT_GATE SENSE RUN_H SS_BYPB_H VBN

* share timer, precharged to VIN while RUN is low and discharged at a quarter of a unit
* 2.5 pF falls a PMOS threshold 4.7 to 6.4 us after RUN, once the ramp's charging current
* has mostly passed, so that the shares below do not follow it (on from RUN, they raised
* the input current after release to 22 to 27 mA). It rests at ground while regulating,
* where its sink has no current to carry.
xtimer_cap TIMER GND cap_cmim w=41u l=41u
xtimer_pre TIMER RUN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xtimer_unit TIMER VBN GND GND sg13_hv_nmos w=1u l=4u ng=1

* shares on once the timer is a PMOS threshold below VIN
xfree_p FREE_SLOW TIMER VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xfree_n FREE_SLOW TIMER GND GND sg13_hv_nmos w=1u l=2u ng=1
xfreeb_p FREEB_H FREE_SLOW VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xfreeb_n FREEB_H FREE_SLOW GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xfree_out_p FREE_H FREEB_H VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xfree_out_n FREE_H FREEB_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* load shares of the light-load replica, from the buffer's sense diode (1/100 of the pass
* current), on from the timer to the bypass
* The shares close a positive loop (OUT, pass current, LIGHT, lag node, OUT), so the pass
* share is kept at 1:1, a fraction of the 11:1 that would copy OUT's level at 10 mA: with
* 2:1 and more the soft-start state's operating point at 10 mA no longer converged.
* The follower share, 1:5, keeps the follower replica's density with the follower's.
xshare_pass SHARE_P SENSE GND GND sg13_hv_nmos w=10u l=1u ng=2
xshare_pass_byp SHARE_PB SS_BYPB_H SHARE_P GND sg13_hv_nmos w=4u l=0.45u ng=1
xshare_pass_free LIGHT_GATE FREE_H SHARE_PB GND sg13_hv_nmos w=4u l=0.45u ng=1
xshare_follow SHARE_F SENSE GND GND sg13_hv_nmos w=2u l=1u ng=1
xshare_follow_byp SHARE_FB SS_BYPB_H SHARE_F GND sg13_hv_nmos w=2u l=0.45u ng=1
xshare_follow_free LIGHT FREE_H SHARE_FB GND sg13_hv_nmos w=2u l=0.45u ng=1
.ends lag_track

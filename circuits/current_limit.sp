* Kilvane current limit
.subckt current_limit VIN GND GATE SENSE COMPARE PULL_GATE LIMIT_H RUN_H RUNB_H VBN VBP

* sense mirror, a seventieth of the buffer's sense diode
* The long channel gives the ratio without a sub-minimum width. Against the diode's 1 um
* it carries 1/8,300 (ff_hot) to 1/9,100 (ss_cold) of the pass current in a short. The
* limit sits near 17 mA, so that the pass device's excess over the sink's 10 mA stays
* small when a short is removed before the logic's retry, with VOUT below 2.6 V.
xmirror MIRROR SENSE GND GND sg13_hv_nmos w=1u l=7u ng=1

* mirror cascode
* Its gate on VBP holds the mirror's drain about 2 V below VIN, so that neither device
* takes more than about 2 V while COMPARE sits at VIN below the limit.
xcascode COMPARE VBP MIRROR GND sg13_hv_nmos w=2u l=1u ng=1

* reference, one 2 uA unit
xreference COMPARE VBP VIN VIN sg13_hv_pmos w=4u l=2u ng=1

* dominant pole of the limit loop, about 4.5 pF
* A smaller capacitor lets COMPARE overshoot after the current spike at the start of a
* short, and the pass current then undershoots the limit (3.8% at tt with 1.8 pF, and
* 4.5% at ff, 3.6 V and -40 C with 2.8 pF).
xpole COMPARE VIN cap_cmim w=55u l=55u

* held at VIN while RUN is low
xrun_off COMPARE RUN_H VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* pull on the pass gate
* At the limit the follower sinks about 1.2 mA from GATE (ff_hot), of which the sense
* feed supplies about 0.25 mA, so the pull sources up to 0.9 mA. It is wide so that
* COMPARE moves little while that demand grows with OUT winding down, because the
* capacitor's charge for that move shows up as an error in the limit.
xpull GATE PULL_GATE VIN VIN sg13_hv_pmos w=160u l=0.4u ng=16

* flag, a fortieth of the pull against one NMOS unit
* It trips at about 80 uA of pull, and a short needs at least 0.2 mA (ss_cold).
xflag LIMIT_H PULL_GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
xflag_load LIMIT_H VBN GND GND sg13_hv_nmos w=2u l=2u ng=1
xflag_off LIMIT_H RUNB_H GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends current_limit

* Kilvane comparator
.subckt comparator VIN GND INP INN CLK Q QB

* input filters
* Both gates sit behind equal RC sections (200 kOhm, 0.25 pF, 50 ns), so the strobe's
* charge kick is the same on both and stays common mode whatever drives INP and INN.
xrfp INP GP GND rhigh w=0.5u l=73u
xrfn INN GN GND rhigh w=0.5u l=73u
xcfp GP GND cap_cmim w=13u l=13u
xcfn GN GND cap_cmim w=13u l=13u

* input pair, 2 mV sigma alone from the kit's 7 mV um
xin1 DP GP TAIL GND sg13_hv_nmos w=16u l=1.5u ng=4
xin2 DN GN TAIL GND sg13_hv_nmos w=16u l=1.5u ng=4

* kickback cancellation
* Each dummy's channel collapses as CLK rises while the pair's channel forms, which
* returns most of the charge the pair draws. Narrower and longer than the pair at the
* same area, because CLK swings the full supply across the dummy's overlaps.
xdum1 CLK GP CLK GND sg13_hv_nmos w=9.6u l=2.5u ng=2
xdum2 CLK GN CLK GND sg13_hv_nmos w=9.6u l=2.5u ng=2

* tail switch
xtail TAIL CLK GND GND sg13_hv_nmos w=8u l=0.5u ng=2

* regenerative latch
xn1 ON OP DP GND sg13_hv_nmos w=4u l=1u ng=1
xn2 OP ON DN GND sg13_hv_nmos w=4u l=1u ng=1
xp1 ON OP VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
xp2 OP ON VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1

* reset to VIN while CLK is low
xr1 ON CLK VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xr2 OP CLK VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xr3 DP CLK VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xr4 DN CLK VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* output buffers
* Keep the latch off ON and OP, because its state-dependent gate capacitance
* there outweighs a 2 mV input.
xbp1 SET ON VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xbn1 SET ON GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xbp2 RESET OP VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xbn2 RESET OP GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* NOR set-reset latch, holds Q while SET and RESET are both low
xln1 Q RESET GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xln2 Q QB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xlp1 Q QB LQ VIN sg13_hv_pmos w=2u l=0.4u ng=1
xlp2 LQ RESET VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xln3 QB SET GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xln4 QB Q GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xlp3 QB Q LQB VIN sg13_hv_pmos w=2u l=0.4u ng=1
xlp4 LQB SET VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends comparator

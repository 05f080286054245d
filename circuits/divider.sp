* Kilvane feedback divider
.subckt divider VOUT FB GND

* 63 equal rppd units of 1.6 kOhm, 4 um wide for matching
* VOUT = VREF x 63/32, and 25 uA of standing load keeps the pass device's gm up at no load

* upper string, 31 units
xu01 VOUT U01 GND rppd w=4u l=24.4u
xu02 U01 U02 GND rppd w=4u l=24.4u
xu03 U02 U03 GND rppd w=4u l=24.4u
xu04 U03 U04 GND rppd w=4u l=24.4u
xu05 U04 U05 GND rppd w=4u l=24.4u
xu06 U05 U06 GND rppd w=4u l=24.4u
xu07 U06 U07 GND rppd w=4u l=24.4u
xu08 U07 U08 GND rppd w=4u l=24.4u
xu09 U08 U09 GND rppd w=4u l=24.4u
xu10 U09 U10 GND rppd w=4u l=24.4u
xu11 U10 U11 GND rppd w=4u l=24.4u
xu12 U11 U12 GND rppd w=4u l=24.4u
xu13 U12 U13 GND rppd w=4u l=24.4u
xu14 U13 U14 GND rppd w=4u l=24.4u
xu15 U14 U15 GND rppd w=4u l=24.4u
xu16 U15 U16 GND rppd w=4u l=24.4u
xu17 U16 U17 GND rppd w=4u l=24.4u
xu18 U17 U18 GND rppd w=4u l=24.4u
xu19 U18 U19 GND rppd w=4u l=24.4u
xu20 U19 U20 GND rppd w=4u l=24.4u
xu21 U20 U21 GND rppd w=4u l=24.4u
xu22 U21 U22 GND rppd w=4u l=24.4u
xu23 U22 U23 GND rppd w=4u l=24.4u
xu24 U23 U24 GND rppd w=4u l=24.4u
xu25 U24 U25 GND rppd w=4u l=24.4u
xu26 U25 U26 GND rppd w=4u l=24.4u
xu27 U26 U27 GND rppd w=4u l=24.4u
xu28 U27 U28 GND rppd w=4u l=24.4u
xu29 U28 U29 GND rppd w=4u l=24.4u
xu30 U29 U30 GND rppd w=4u l=24.4u
xu31 U30 FB GND rppd w=4u l=24.4u

* lower string, 32 units
xl01 FB L01 GND rppd w=4u l=24.4u
xl02 L01 L02 GND rppd w=4u l=24.4u
xl03 L02 L03 GND rppd w=4u l=24.4u
xl04 L03 L04 GND rppd w=4u l=24.4u
xl05 L04 L05 GND rppd w=4u l=24.4u
xl06 L05 L06 GND rppd w=4u l=24.4u
xl07 L06 L07 GND rppd w=4u l=24.4u
xl08 L07 L08 GND rppd w=4u l=24.4u
xl09 L08 L09 GND rppd w=4u l=24.4u
xl10 L09 L10 GND rppd w=4u l=24.4u
xl11 L10 L11 GND rppd w=4u l=24.4u
xl12 L11 L12 GND rppd w=4u l=24.4u
xl13 L12 L13 GND rppd w=4u l=24.4u
xl14 L13 L14 GND rppd w=4u l=24.4u
xl15 L14 L15 GND rppd w=4u l=24.4u
xl16 L15 L16 GND rppd w=4u l=24.4u
xl17 L16 L17 GND rppd w=4u l=24.4u
xl18 L17 L18 GND rppd w=4u l=24.4u
xl19 L18 L19 GND rppd w=4u l=24.4u
xl20 L19 L20 GND rppd w=4u l=24.4u
xl21 L20 L21 GND rppd w=4u l=24.4u
xl22 L21 L22 GND rppd w=4u l=24.4u
xl23 L22 L23 GND rppd w=4u l=24.4u
xl24 L23 L24 GND rppd w=4u l=24.4u
xl25 L24 L25 GND rppd w=4u l=24.4u
xl26 L25 L26 GND rppd w=4u l=24.4u
xl27 L26 L27 GND rppd w=4u l=24.4u
xl28 L27 L28 GND rppd w=4u l=24.4u
xl29 L28 L29 GND rppd w=4u l=24.4u
xl30 L29 L30 GND rppd w=4u l=24.4u
xl31 L30 L31 GND rppd w=4u l=24.4u
xl32 L31 GND GND rppd w=4u l=24.4u

* feed-forward capacitor across the upper string, 2 pF
* The strings' own 0.55 pF to substrate and INP's gate put a pole near 12 MHz on FB.
* Cff cancels it and gives about 15 degrees of lead between 1.6 and 3 MHz, where the 10 mA
* crossover lies, and does nothing at the light-load crossover.
xff VOUT FB cap_cmim w=36.4u l=36.4u
.ends divider

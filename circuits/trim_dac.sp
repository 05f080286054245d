* Kilvane trim DAC
.subckt trim_dac VIN GND FOLD_A FOLD_B T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 RUN RUNB VBN VBP

* reference, 0.5 uA
* Four VBN units in series act as one 2/8 device, a quarter of the bias current.
xref1 UNIT VBN STACK1 GND sg13_hv_nmos w=2u l=2u ng=1
xref2 STACK1 VBN STACK2 GND sg13_hv_nmos w=2u l=2u ng=1
xref3 STACK2 VBN STACK3 GND sg13_hv_nmos w=2u l=2u ng=1
xref4 STACK3 VBN GND GND sg13_hv_nmos w=2u l=2u ng=1

* unit diode, eighteen 1/8 fingers for a 28 nA unit
xdiode UNIT UNIT VIN VIN sg13_hv_pmos w=18u l=8u ng=18

* bit 4, 16 units
xunit4_1 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_2 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_3 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_4 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_5 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_6 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_7 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_8 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_9 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_10 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_11 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_12 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_13 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_14 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_15 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit4_16 BIT4 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xsteera4 FOLD_A TB4 BIT4 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xsteerb4 FOLD_B T4 BIT4 VIN sg13_hv_pmos w=1u l=0.5u ng=1

* bit 3, 8 units
xunit3_1 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_2 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_3 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_4 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_5 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_6 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_7 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit3_8 BIT3 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xsteera3 FOLD_A TB3 BIT3 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xsteerb3 FOLD_B T3 BIT3 VIN sg13_hv_pmos w=1u l=0.5u ng=1

* bit 2, 4 units
xunit2_1 BIT2 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit2_2 BIT2 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit2_3 BIT2 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit2_4 BIT2 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xsteera2 FOLD_A TB2 BIT2 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xsteerb2 FOLD_B T2 BIT2 VIN sg13_hv_pmos w=1u l=0.5u ng=1

* bit 1, 2 units
xunit1_1 BIT1 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xunit1_2 BIT1 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xsteera1 FOLD_A TB1 BIT1 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xsteerb1 FOLD_B T1 BIT1 VIN sg13_hv_pmos w=1u l=0.5u ng=1

* bit 0, 1 unit
xunit0_1 BIT0 UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xsteera0 FOLD_A TB0 BIT0 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xsteerb0 FOLD_B T0 BIT0 VIN sg13_hv_pmos w=1u l=0.5u ng=1

* half unit, two units in series
* Steered into FOLD_B through the search and into FOLD_A once RUN rises, so the
* search's residual of 0 to +1 code step is moved by half a step to centre on zero.
xhalf1 HALFM UNIT VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xhalf2 HALF UNIT HALFM VIN sg13_hv_pmos w=1u l=8u ng=1
xsteerah FOLD_A RUNB HALF VIN sg13_hv_pmos w=1u l=0.5u ng=1
xsteerbh FOLD_B RUN HALF VIN sg13_hv_pmos w=1u l=0.5u ng=1
.ends trim_dac

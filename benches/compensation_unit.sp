Kilvane lag capacitance
.include $ROOT/circuits/compensation.sp

* hold the supply and every other port, with the lag switch closed
vvin vin 0 {vdd}
vhold out 0 1.5
vvout vout 0 2.5
vvref vref 0 1.27
vrun run_h 0 {vdd}
vrunb runb_h 0 0
vmil mil_h 0 {vdd}
vmilb milb_h 0 0
xcomp vin 0 out vout lag vref run_h runb_h mil_h milb_h compensation

* push a unit AC current into LAG
ilag 0 lag dc 0 ac 1

.control
set num_threads=1

* read LAG's admittance at 1 MHz, where Cp is 4 kOhm against Rp's 270 kOhm
* The imaginary part alone is taken, so that the path through Rp drops out.
echo "compensation_unit: admittance at LAG"
ac lin 1 1meg 1meg
let admittance = 1 / v(lag)
let lag_pf = imag(admittance) / (2 * pi * 1e6) * 1e12
echo "lag_pf = $&lag_pf"
.endc
.end

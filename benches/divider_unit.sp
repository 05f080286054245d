Kilvane divider ratio
.include $ROOT/circuits/divider.sp

* hold VOUT at its nominal 2.5 V
vvout vout 0 2.5
xdiv vout fb 0 divider

.control
set num_threads=1

* read the ratio at the operating point
echo "divider_unit: operating point"
op
let ratio = v(fb) / v(vout)
echo "ratio = $&ratio"
.endc
.end

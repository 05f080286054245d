Kilvane overshoot sink loops
.include $ROOT/circuits/regulator_core.sp
.param state=1

* supply the regulator and its references
vin VIN 0 {vdd}
vddl VDDL 0 {vlogic}
vref VREFS 0 1.27
rref VREFS VREF 1k
vbias VINB 0 {vdd}
* The 2 uA source loses its current within about 0.2 V of its supply, as a real one does.
bbias VINB IBIAS i = 2u * tanh(v(VINB, IBIAS) / 0.1)

* hold the regulating state, trim at mid code
vrun RUN 0 {vlogic}
vmil MIL 0 {vlogic}
vbyp SS_BYP 0 {vlogic}
ven EN 0 {vlogic}
vt4 T4 0 {vlogic}
vzero ZERO 0 0

* open the sink's input and pull
xdut VIN VOUT 0 VREF IBIAS VDDL EN RUN ZERO ZERO MIL ZERO SS_BYP T4 ZERO ZERO ZERO ZERO CMP
+ GATE GATE OUT OUT FB VREF_SINK FB_SINK PULL LIMIT_DRIVE LIMIT_DRIVE LIMIT VIN regulator_core

* take the sink's reference from VREF, less the shift of states 3 and 4
vshift VREF VREF_SINK dc 0

* break the detector input, between the divider tap and the sink's input
vinj_fb FB_SINK FB dc 0 ac 1
iinj_fb 0 FB_SINK dc 0 ac 0

* break the pull output, between the sink's pull and the amplifier's output
vinj_pull OUT PULL dc 0 ac 0
iinj_pull 0 OUT dc 0 ac 0

* load the output, LOAD in mA, and force each state's current into it
cout VOUT COUT 10n
resr COUT 0 10m
vload LOAD 0 dc {state == 4 ? 10 : 0.01}
* The load fades out below 0.1 V, as a real one does, which keeps Newton's method away
* from a negative VOUT at the cold corner.
bload VOUT 0 i = v(LOAD) * 1m * tanh(v(VOUT) / 50m)
* State 2 forces 50 uA more than 10 mA, because the divider and the light load take about
* 36 uA of it and the sink must still carry 10 mA.
iforce 0 VOUT dc {state == 1 ? 1m : (state == 2 ? 10.05m : 0)}

* Start the operating point near regulation, because the wind-up detector's
* high-gain node stops Newton's method at some crossings without it.
.nodeset v(VOUT)=2.5 v(xdut.xbuf.WINDUP)=0

.control
* The enabled macro still has nodes held only by leakage (between open switches of the
* calibration path), and since the restart was added Newton's method ran to NaN at the
* operating point of some crossings and mismatch samples. Give each node a 1 TOhm path to
* ground, as the decks that start with EN low do; it draws picoamperes.
option rshunt=1e12
set num_threads=1
save v(VOUT) v(FB) v(FB_SINK) v(OUT) v(PULL) i(vin) i(vinj_fb) i(vinj_pull)
let forced_a = @iforce[dc]
let load_ma = @vload[dc]

* States 3 and 4 force nothing. They find the set point with 1 mA forced into 10 uA,
* then lower the sink's reference until the set point lies 30 mV below 2.5 V, the main
* loop's aim.
if forced_a = 0
  echo "sink: set point"
  alter iforce dc = 1m
  alter vload dc = 0.01
  op
  let point_v = v(VOUT)
  let shift_v = (point_v - 2.5 + 0.030) * 32 / 63
  let shift_mv = shift_v * 1e3
  echo "sink_point_v = $&point_v"
  echo "sink_shift_mv = $&shift_mv"
  alter vshift dc = $&shift_v
  alter iforce dc = 0
  alter vload dc = $&load_ma
end

* print the operating point of the loop-gain runs
echo "sink: operating point"
op
let vout_v = v(VOUT)
let sink_ma = @n.xdut.xsink.xsink.nsg13_hv_nmos[ids] * 1e3
let pass_ma = @n.xdut.xpass.xpass.nsg13_hv_pmos[ids] * 1e3
let vin_ma = -i(vin) * 1e3
echo "sink_set_v = $&vout_v"
echo "sink_ma = $&sink_ma"
echo "pass_ma = $&pass_ma"
echo "sink_vin_ma = $&vin_ma"

* The injections are switched with alter, because a reset would also undo the state
* set above. Each plot is found through $curplot, since its number depends on the
* operating points run before it.

* inject a voltage at the detector input
echo "sink: detector input, voltage"
ac dec 20 10 100meg
let tv = -v(FB)/v(FB_SINK)
set voltage_run = $curplot

* inject a current at the detector input
echo "sink: detector input, current"
alter vinj_fb ac = 0
alter iinj_fb ac = 1
ac dec 20 10 100meg
let ti = i(vinj_fb)/(1 - i(vinj_fb))
let tloop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
wrdata sink_detector.txt tloop

* inject a voltage at the pull output
echo "sink: pull output, voltage"
alter iinj_fb ac = 0
alter vinj_pull ac = 1
ac dec 20 10 100meg
let tv = -v(PULL)/v(OUT)
set voltage_run = $curplot

* inject a current at the pull output
echo "sink: pull output, current"
alter vinj_pull ac = 0
alter iinj_pull ac = 1
ac dec 20 10 100meg
let ti = i(vinj_pull)/(1 - i(vinj_pull))
let tloop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
wrdata sink_pull.txt tloop
.endc
.end

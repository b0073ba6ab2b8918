negpump regulation offset: amplifier, divider and pass device, DC

* VOUT swept by the bench; the trip point is where VPUMP crosses 1.8 V
vvdd vdd 0 {vdd}
vvref vref 0 {vref}
vrun run 0 {vdd}
vrunb runb 0 0
vout vout 0 -5

* pump input as a resistor, 250 uA at 1.9 V. A current source here makes VPUMP
* jump from below GND to the clamp within one sweep step, so the trip point
* only resolves to the step and the pass device's drain junction conducts.
rpump vpump 0 7.6k

xamp ss fb pg vdd 0 run runb erroramp
xdiv vref fb ss vout run runb 0 divider
xpass vdd vpump pg run runb 0 vdd vref nbias 0 passdev

.control
set num_threads=1
* a failed measure leaves the positive start value, so nothing is printed
let trip = 1
let trip0 = 1
dc vout -5.4 -4.6 0.5m
meas dc trip when v(vpump)=1.8 cross=1

alterparam mc_mm_switch=0
reset
dc vout -5.4 -4.6 0.5m
meas dc trip0 when v(vpump)=1.8 cross=1

if trip < 0 & trip0 < 0
  let offset_mv = 1000 * abs(trip - trip0)
  let trip_error_mv = 1000 * abs(trip0 + 5.0)
  echo "offset_mv = $&offset_mv"
  echo "trip_error_mv = $&trip_error_mv"
end
.endc
.end

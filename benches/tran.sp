negpump transient: idle, start-up, regulation window, disable

.include spice/pumpcore.spice
.include spice/negpump.spice
.include build/stress/saves.inc

* supplies and reference through source impedances
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd 10
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* 10 MHz clock and enable at VCCD levels, 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd} 21.5u {vccd} 21.501u 0)
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

* rail
crail vout 0 200p
iload 0 vout {iload}

.csparam iload={iload}
.save v(vout) v(vdd_src) v(vccd_src) v(vref_src) i(vvdd) i(vvccd) i(vvref)

.control
set num_threads=1
listing e > listing.txt
* the step is held to a tenth of the clock period, so that the idle and precharge
* intervals, where no clock edge forces a step, are resolved like the pump's own
* transfers; it was set while chasing a stop at the release that the pass device's
* precharge limit cured, hides no junction or node, and every figure is from runs with it
tran 1n 24u 0 10n
rusage time

* window of ten clock periods before EN falls at 21.5 us
let pdd = -v(vdd_src) * i(vvdd)
let pccd = -v(vccd_src) * i(vvccd)
let pref = -v(vref_src) * i(vvref)
let vout_v = 1
let vidle = 1
let vend = -9
let vpeak = 1
let vfirst = 1
let vsecond = -1
meas tran vout_v avg v(vout) from=20.5u to=21.5u
meas tran vfirst avg v(vout) from=20.5u to=21u
meas tran vsecond avg v(vout) from=21u to=21.5u
meas tran vpeak min v(vout) from=1u to=21.5u
meas tran vmax max v(vout) from=20.5u to=21.5u
meas tran vmin min v(vout) from=20.5u to=21.5u
meas tran idd avg i(vvdd) from=20.5u to=21.5u
meas tran iccd avg i(vvccd) from=20.5u to=21.5u
meas tran pin_dd avg pdd from=20.5u to=21.5u
meas tran pin_ccd avg pccd from=20.5u to=21.5u
meas tran pin_ref avg pref from=20.5u to=21.5u
meas tran vidle max v(vout) from=0 to=1u
let hold_lift = 1
let holdgap = v(xdut.xloop.hold) - v(vout)
meas tran hold_lift max holdgap from=20.5u to=21.5u
meas tran vend find v(vout) at=24u

* last time outside the 2 % band around the window's mean, after EN rises; a
* vector search rather than a measure, so that a run that never settles still
* prints its output instead of failing on the measure
let band = abs(v(vout) - vout_v) - 0.02 * abs(vout_v)
let outside = (band gt 0) * (time gt 1u) * (time lt 20.5u)
let tsettle = vecmax(time * outside)

let vout_error_mv = 1000 * abs(vout_v + 5.0)
let ripple_mv = 1000 * (vmax - vmin)
let startup_us = (tsettle - 1.001e-6) * 1e6
let supply_ua = -(idd + iccd) * 1e6
let vidle_mv = 1000 * vidle
let drift_mv = 1000 * abs(vsecond - vfirst)
echo "drift_mv = $&drift_mv"

* a window that still drifts by more than a tenth of the 150 mV band has not
* settled, so its figures are withheld
if vout_v < 0 & drift_mv < 15
  echo "vout_v = $&vout_v"
  echo "vout_error_mv = $&vout_error_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "supply_ua = $&supply_ua"
  if iload > 0
    let efficiency_pct = 100 * (-vout_v * iload) / (pin_dd + pin_ccd + pin_ref)
    echo "efficiency_pct = $&efficiency_pct"
  end
end
* a run still outside the band in the last clock period before the window has not
* settled, and a run that never reached the window prints no start-up figures
if tsettle > 1.001e-6 & tsettle < 20.4e-6 & vout_v < 0 & drift_mv < 15
  echo "startup_us = $&startup_us"
end
if vpeak < 0 & vout_v < 0 & drift_mv < 15
  echo "startup_peak_v = $&vpeak"
end
let hold_lift_mv = 1000 * hold_lift
echo "# regulation: HOLD at most $&hold_lift_mv mV above VOUT"
echo "# idle: most positive vout $&vidle_mv mV"
echo "# disable: vout $&vend V at 24 us"

* device figures only for a run whose disable brought the rail back above -0.3 V
if vend > -0.3
  write stress.raw
else
  echo "# disable incomplete: no device figures"
end
.endc
.end

negpump restart: start-up, disable, EN held low, start-up again

.include spice/pumpcore.spice
.include spice/negpump.spice
.include build/stress/saves.inc

* event times
.param toff = 21.5u
.param tlow = {enlow}
.param ton = {toff + tlow}
.param tstop = {ton + 20.5u}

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
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd} {toff} {vccd} {toff + 1n} 0 {ton} 0 {ton + 1n} {vccd})
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

* rail
crail vout 0 200p
iload 0 vout {iload}

.csparam toff={toff}
.csparam ton={ton}
.csparam tstop={tstop}
.save v(vout)

.control
set num_threads=1
listing e > listing.txt
* the step is held to a tenth of the clock period, as in every long transient
tran 1n $&tstop 0 10n
rusage time
write stress.raw

* settled before the disable
let before_from = toff - 1u
let before_mid = toff - 0.5u
let vfirst = 1
let vsecond = -1
meas tran vfirst avg v(vout) from=$&before_from to=$&before_mid
meas tran vsecond avg v(vout) from=$&before_mid to=$&toff
let drift_mv = 1000 * abs(vsecond - vfirst)

* rail at the restart, and its window in the last microsecond
let window_from = tstop - 1u
let window_mid = tstop - 0.5u
let vrise = 1
let vwin = 1
let vwfirst = 1
let vwsecond = -1
let vpeak = 1
meas tran vrise find v(vout) at=$&ton
meas tran vwfirst avg v(vout) from=$&window_from to=$&window_mid
meas tran vwsecond avg v(vout) from=$&window_mid to=$&tstop
meas tran vwin avg v(vout) from=$&window_from to=$&tstop
meas tran vpeak min v(vout) from=$&ton to=$&tstop
let window_drift_mv = 1000 * abs(vwsecond - vwfirst)

* last time outside the 2 % band around the final window, after the restart
let band = abs(v(vout) - vwin) - 0.02 * abs(vwin)
let outside = (band gt 0) * (time gt ton) * (time lt window_from)
let tsettle = vecmax(time * outside)
let restart_us = (tsettle - ton) * 1e6
let restart_error_mv = 1000 * abs(vwin + 5.0)

echo "drift_mv = $&drift_mv"
echo "window_drift_mv = $&window_drift_mv"
echo "# restart: vout $&vrise V when EN rises"

* a rail that had not settled before the disable, or still drifts at the end,
* gives no restart figures
if vsecond < 0 & drift_mv < 15 & vwin < 0 & window_drift_mv < 15
  echo "restart_peak_v = $&vpeak"
  echo "restart_error_mv = $&restart_error_mv"
  if tsettle > ton & tsettle < window_from - 100n
    echo "restart_us = $&restart_us"
  end
end
.endc
.end

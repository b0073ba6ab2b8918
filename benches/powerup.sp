negpump power-up: VDD ramped from 0 with EN low, EN up 10 us after VDD passes 2.5 V

.include spice/pumpcore.spice
.include spice/negpump.spice
.include build/stress/saves.inc

* event times
.param tramp = 20u
.param tin = {tramp * 2.5 / vdd}
.param ton = {tin + 10u}
.param tstop = {ton + 20.5u}

* VCCD and VREF up from the start, VDD ramped through its 1 Ohm
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 1
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd 10
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* 10 MHz clock and enable at VCCD levels, 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ton} 0 {ton + 1n} {vccd})
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

* rail
crail vout 0 200p
iload 0 vout {iload}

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

let window_from = tstop - 1u
let window_mid = tstop - 0.5u
let vrise = 1
let vhigh = -1
let vwin = 1
let vwfirst = 1
let vwsecond = -1
let vpeak = 1
meas tran vrise find v(vout) at=$&ton
meas tran vhigh max v(vout) from=0 to=$&ton
meas tran vwfirst avg v(vout) from=$&window_from to=$&window_mid
meas tran vwsecond avg v(vout) from=$&window_mid to=$&tstop
meas tran vwin avg v(vout) from=$&window_from to=$&tstop
meas tran vpeak min v(vout) from=$&ton to=$&tstop
let window_drift_mv = 1000 * abs(vwsecond - vwfirst)

* last time outside the 2 % band around the final window, after EN rises
let band = abs(v(vout) - vwin) - 0.02 * abs(vwin)
let outside = (band gt 0) * (time gt ton) * (time lt window_from)
let tsettle = vecmax(time * outside)
let powerup_us = (tsettle - ton) * 1e6
let powerup_error_mv = 1000 * abs(vwin + 5.0)

echo "window_drift_mv = $&window_drift_mv"
echo "# power-up: vout $&vrise V when EN rises, at most $&vhigh V before"

* a rail that still drifts at the end gives no figures
if vwin < 0 & window_drift_mv < 15
  echo "powerup_peak_v = $&vpeak"
  echo "powerup_error_mv = $&powerup_error_mv"
  if tsettle > ton & tsettle < window_from - 100n
    echo "powerup_us = $&powerup_us"
  end
end
.endc
.end

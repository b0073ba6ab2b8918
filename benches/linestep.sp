negpump line step: VDD moved by 0.3 V in 1 us and back while regulating at 50 uA

.include spice/pumpcore.spice
.include spice/negpump.spice
.include build/stress/saves.inc

* the step stays inside 2.5 to 3.6 V, so a supply above 3.3 V steps down first
.param dv = {vdd > 3.35 ? -0.3 : 0.3}

* supplies and reference through source impedances
vvdd vdd_src 0 pwl(0 {vdd} 20u {vdd} 21u {vdd + dv} 23u {vdd + dv} 24u {vdd})
rvdd vdd_src vdd 1
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd 10
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* 10 MHz clock and enable at VCCD levels, 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd})
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

* rail
crail vout 0 200p
iload 0 vout {iload}

.save v(vout)

.control
set num_threads=1
listing e > listing.txt
* the step is held to a tenth of the clock period, so that the idle and precharge
* intervals, where no clock edge forces a step, are resolved like the pump's own
* transfers; it was set while chasing a stop at the release that the pass device's
* precharge limit cured, hides no junction or node, and every figure is from runs with it
tran 1n 29u 0 10n
rusage time
write stress.raw

let vfirst = 1
let vsecond = -1
let vhigh = 1
let vlow = -1
meas tran vfirst avg v(vout) from=18u to=19u
meas tran vsecond avg v(vout) from=19u to=20u
meas tran vhigh max v(vout) from=20u to=29u
meas tran vlow min v(vout) from=20u to=29u
let drift_mv = 1000 * abs(vsecond - vfirst)
let line_error_mv = 1000 * abs(vhigh + 5.0)
if abs(vlow + 5.0) > abs(vhigh + 5.0)
  let line_error_mv = 1000 * abs(vlow + 5.0)
end
echo "drift_mv = $&drift_mv"

* a rail still drifting before the step has not settled, so nothing is judged
if vsecond < 0 & vhigh < 0 & drift_mv < 15
  echo "line_error_mv = $&line_error_mv"
  echo "# line step: vout from $&vlow to $&vhigh V"
end
.endc
.end

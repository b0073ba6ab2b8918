negpump load step, 5 to 50 uA

.include spice/pumpcore.spice
.include spice/negpump.spice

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
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vccd})
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

* rail, load steps from 5 to 50 uA in 100 ns at 22 us, once the 2.5 V start-up has settled
crail vout 0 200p
iload 0 vout pwl(0 5u 22u 5u 22.1u 50u)

.save v(vout)

.control
set num_threads=1
* the step is held to a tenth of the clock period, so that the idle and precharge
* intervals, where no clock edge forces a step, are resolved like the pump's own
* transfers; it was set while chasing a stop at the release that the pass device's
* precharge limit cured, hides no junction or node, and every figure is from runs with it
tran 1n 32u 0 10n
write loadstep.raw v(vout)

let vbefore = 1
let vearlier = -1
let vpeak = 1
let worst = -99
let last = 1
let texit = 0
meas tran vbefore avg v(vout) from=21u to=22u
meas tran vearlier avg v(vout) from=20u to=21u
meas tran vpeak max v(vout) from=22u to=32u
let undershoot_mv = 1000 * abs(vpeak - vbefore)

* recovery: last exit from the 150 mV band around -5.0 V after the step
let outside = abs(v(vout) + 5.0) - 0.15
meas tran worst max outside from=22u to=32u
meas tran last find outside at=32u
if worst < 0
  let recovery_us = 0
else
  if last > 0
    let recovery_us = 12
  else
    meas tran texit when outside=0 cross=last from=22u to=32u
    let recovery_us = (texit - 22e-6) * 1e6
    if texit < 22e-6
      let recovery_us = -1
    end
  end
end
* a rail still drifting by a tenth of the band before the step has not settled
let drift_mv = 1000 * abs(vbefore - vearlier)
echo "drift_mv = $&drift_mv"
if vbefore < 0 & vpeak < 0 & worst > -50 & recovery_us >= 0 & drift_mv < 15
  echo "undershoot_mv = $&undershoot_mv"
  echo "recovery_us = $&recovery_us"
end
.endc
.end

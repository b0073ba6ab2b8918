* lvlshift testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/lvlshift.spice
.temp 27
.param vdd=3.3 vccd=1.8

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vclk source 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
rclk source in 50

x1 in out outb vccd vdd 0 lvlshift
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
save in out outb vdd vccd i(vdd) i(vccd)
tran 20p 1.02u

* thresholds from the supplies
meas tran vdd_level avg v(vdd) from=100n to=1u
meas tran vccd_level avg v(vccd) from=100n to=1u
let in_half = vccd_level / 2
let out_half = vdd_level / 2

* measures start at -1, so a failed one stays negative
let delay_rise = -1
let delay_fall = -1
let delay_rise_b = -1
let delay_fall_b = -1
let in_high = -1
let out_high = -1
let idd = 1
let iccd = 1
meas tran delay_rise trig v(in) val=$&in_half rise=5 targ v(out) val=$&out_half rise=5
meas tran delay_fall trig v(in) val=$&in_half fall=5 targ v(out) val=$&out_half fall=5
meas tran delay_rise_b trig v(in) val=$&in_half fall=5 targ v(outb) val=$&out_half rise=5
meas tran delay_fall_b trig v(in) val=$&in_half rise=5 targ v(outb) val=$&out_half fall=5
meas tran in_high trig v(in) val=$&in_half rise=5 targ v(in) val=$&in_half fall=5
meas tran out_high trig v(out) val=$&out_half rise=5 targ v(out) val=$&out_half fall=5
meas tran idd avg i(vdd) from=220n to=1020n
meas tran iccd avg i(vccd) from=220n to=1020n

if delay_rise > 0 & delay_fall > 0 & delay_rise_b > 0 & delay_fall_b > 0
  let delay_rise_ns = 1e9 * max(delay_rise, delay_rise_b)
  let delay_fall_ns = 1e9 * max(delay_fall, delay_fall_b)
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
end
if in_high > 0 & out_high > 0
  let duty_error_ns = 1e9 * (out_high - in_high)
  echo "duty_error_ns = $&duty_error_ns"
end

* the two 50 fF loads take 2 * 50f * vdd * 10 MHz of the vdd current
if idd < 0 & iccd < 0
  let idd_ua = -1e6 * idd
  let iccd_ua = -1e6 * iccd
  let idd_internal_ua = idd_ua - 1e6 * 2 * 50f * vdd_level * 10e6
  echo "idd_ua = $&idd_ua"
  echo "iccd_ua = $&iccd_ua"
  echo "idd_internal_ua = $&idd_internal_ua"
end
.endc
.end

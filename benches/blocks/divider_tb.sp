* divider and soft-start ramp testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/divider.spice
.temp 27
.param vdd=3.3 vref=1.2

vvref vref_src 0 {vref}
rvref vref_src vref 1k

* output at GND while idle, then held at -5 V from 25 us for the dc ratio
vout vout 0 pwl(0 0 25u 0 25.1u -5.0)
vrun run_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrun run_src run 1k
vrunb runb_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rrunb runb_src runb 1k

x1 vref fb ss vout run runb 0 divider
* amplifier input pair gate load on ss and fb
css ss 0 0.3p
cfb fb 0 0.3p

.control
set num_threads=1
save fb ss i(vvref) i(vout) i(vrun)
tran 10n 35u

let ss_start = -1
let ss_end = 1
let fb_final = -1
let idiv = 1
let irun = 1
meas tran ss_start find v(ss) at=0.99u
let ss_kicked = -1
meas tran ss_kicked find v(ss) at=1.02u
meas tran ss_end find v(ss) at=24u
meas tran fb_final avg v(fb) from=33u to=35u
meas tran idiv avg i(vout) from=33u to=35u
meas tran irun avg i(vrun) from=20u to=24u

* ramp rate between 80 and 20 % of its start, referred to the output by 31/6
let level_hi = 0.8 * ss_start
let level_lo = 0.2 * ss_start
let t_hi = -1
let t_lo = -1
meas tran t_hi when v(ss)=$&level_hi fall=1
meas tran t_lo when v(ss)=$&level_lo fall=1
if t_lo > t_hi & t_hi > 1u & ss_start > 0.5
  let ramp_v_per_us = (31 / 6) * (level_hi - level_lo) / (t_lo - t_hi) * 1e-6
  let ramp_us = ss_start / ((level_hi - level_lo) / (t_lo - t_hi)) * 1e6
  let ss_end_mv = 1e3 * ss_end
  let fb_error_mv = abs(1e3 * fb_final)
  let divider_ua = 1e6 * idiv
  let ramp_bias_ua = -1e6 * irun
  let kick_mv = 1e3 * (ss_start - ss_kicked)
  echo "ss_start_v = $&ss_start"
  echo "kick_mv = $&kick_mv"
  echo "ramp_v_per_us = $&ramp_v_per_us"
  echo "ramp_us = $&ramp_us"
  echo "ss_end_mv = $&ss_end_mv"
  echo "fb_error_mv = $&fb_error_mv"
  echo "divider_ua = $&divider_ua"
  echo "ramp_bias_ua = $&ramp_bias_ua"
end
.endc
.end

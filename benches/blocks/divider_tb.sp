* divider testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/divider.spice
.temp 27
.param vdd=3.3 vref=1.2

vref vref 0 {vref}
vout vout 0 -5.0
vrunb runb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

x1 vref j fb vout runb 0 divider

.control
set num_threads=1
save j fb i(vref) i(vout)
tran 10n 31u

let fb_final = -1
let j_final = -1
let idiv = 1
meas tran fb_final avg v(fb) from=29u to=31u
meas tran j_final avg v(j) from=29u to=31u
meas tran idiv avg i(vout) from=29u to=31u

* j starts at 0 V, so 63.2 % of its final value marks one time constant
let j_tau_level = 0.632 * j_final
let j_cross = -1
meas tran j_cross when v(j)=$&j_tau_level rise=1
if j_cross > 1u & j_final > 0
  let soft_start_tau_us = 1e6 * (j_cross - 1.001u)
  let fb_mv = 1e3 * fb_final
  let fb_error_mv = abs(fb_mv)
  let divider_ua = 1e6 * idiv
  echo "fb_mv = $&fb_mv"
  echo "fb_error_mv = $&fb_error_mv"
  echo "j_v = $&j_final"
  echo "soft_start_tau_us = $&soft_start_tau_us"
  echo "divider_ua = $&divider_ua"
end
.endc
.end

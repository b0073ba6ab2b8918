* regulation loop testbench: amplifier, pass device and divider around a behavioural pump
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/erroramp.spice
.include build/netlist/passdev.spice
.include build/netlist/divider.spice
.temp 27
.param vdd=3.3 vref=1.2 ro=5.5k
.param line_step = {vdd > 3.45 ? -0.3 : 0.3}

* supplies, reference and run through source impedances
vvdd vdd_src 0 {vdd}
vline vdd_line vdd_src dc 0 pwl(0 0 20u 0 21u {line_step} 30u {line_step} 31u 0)
rvdd vdd_line vdd 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vrun run_src 0 {vdd}
rrun run_src run 1k
vrunb runb_src 0 0
rrunb runb_src runb 1k

xpass vdd vpump pg run runb 0 vdd vref nbias 0 passdev
vamp vdd vdd_amp 0
xamp 0 fbamp pg vdd_amp 0 vdd_amp 0 erroramp
xdiv vref fbdiv ssdiv vout run runb 0 divider

* pump stand-in: vout = -3 vpump + ro iout, drawing 3 iout and 110 uA of overhead from vpump
bpump vout 0 i = (v(vout) + 3 * v(vpump)) / {ro}
bdraw vpump 0 i = 3 * (v(vout) + 3 * v(vpump)) / {ro} + 110u

* 200 pF rail and 150 pF on chip; 5 to 50 uA step in 100 ns at 2 us
cout vout 0 350p
iload 0 vout dc 0 pwl(0 5u 2u 5u 2.1u 50u)

* loop broken at the divider tap by double injection, so the amplifier's input
* still loads the divider: a series voltage run and a shunt current run
vinj fbamp fbdiv dc 0 ac 0
iinj 0 fbdiv dc 0 ac 0

.nodeset v(vout)=-5 v(vpump)=1.7 v(fbdiv)=0 v(fbamp)=0 v(xdiv.j)=0.97

.save v(vout) v(vpump) v(pg) v(vdd) v(fbdiv) v(fbamp) i(vinj) i(vamp)

.control
set num_threads=1
let loads = vector(2)
let loads[1] = 50u
let worst_margin = 180
let k = 0

while k < 2
  let load = loads[k]
  alter iload dc = $&load
  op
  let vout_v = v(vout)
  let vpump_v = v(vpump)
  let pg_v = v(pg)
  let amp_supply_ua = 1e6 * i(vamp)
  let load_ua = 1e6 * load
  echo "iload_ua = $&load_ua"
  echo "vout_v = $&vout_v"
  echo "vpump_v = $&vpump_v"
  echo "pg_v = $&pg_v"
  echo "amp_supply_ua = $&amp_supply_ua"

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 100 100meg
  let voltage_gain = -v(fbdiv) / v(fbamp)
  set voltage_run = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 100 100meg
  let tv = {$voltage_run}.voltage_gain
  let amp_current = -i(vinj)
  let current_gain = (1 - amp_current) / amp_current
  let loop_gain = (tv * current_gain - 1) / (tv + current_gain + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let crossover = -1
  let phase_at_crossover = -999
  meas ac crossover when loop_db = 0 fall = last
  meas ac phase_at_crossover find loop_phase at = crossover
  meas ac gain_at_1k find loop_db at = 1k
  let margin = 180 + phase_at_crossover
  if crossover < 0
    let margin = -999
  end
  let crossover_khz = crossover / 1e3
  if margin < worst_margin
    let worst_margin = margin
  end
  echo "loop_gain_1k_db = $&gain_at_1k"
  echo "crossover_khz = $&crossover_khz"
  echo "phase_margin_deg = $&margin"
  let k = k + 1
end
echo "worst_phase_margin_deg = $&worst_margin"

alter iload dc = 0
tran 2n 40u
let before = 1
let peak = 1
meas tran before avg v(vout) from = 1.5u to = 2u
meas tran peak max v(vout) from = 2u to = 12u
let undershoot_mv = 1000 * abs(peak - before)
let outside = abs(v(vout) + 5.0) - 0.15
meas tran worst max outside from = 2u to = 12u
meas tran last find outside at = 12u
if worst < 0
  let recovery_us = 0
else
  if last > 0
    let recovery_us = 10
  else
    meas tran leaving when outside = 0 cross = last from = 2u to = 12u
    let recovery_us = 1e6 * (leaving - 2u)
  end
end
if before < 0 & peak < 0
  echo "undershoot_mv = $&undershoot_mv"
  echo "recovery_us = $&recovery_us"
end

* vdd stepped by 0.3 V at 20 us and back at 30 us, still at 50 uA
let line_peak = -1
let line_base = -1
let line_vdd = -1
meas tran line_base find v(vdd) at = 19u
meas tran line_vdd find v(vdd) at = 25u
let error = abs(v(vout) + 5.0)
meas tran line_peak max error from = 20u to = 40u
if line_peak > 0 & abs(abs(line_vdd - line_base) - 0.3) < 0.01
  let line_error_mv = 1000 * line_peak
  echo "line_error_mv = $&line_error_mv"
end
.endc
.end

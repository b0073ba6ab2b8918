* passdev testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/passdev.spice
.include build/netlist/erroramp.spice
.temp 27
.param vdd=3.3 vref=1.2

vdd vdd 0 {vdd}
vref vref 0 {vref}
vgate0 gate0 0 0

* drop at 300 uA and current fully on, gate at 0 V
vdd1 vdd1 0 {vdd}
vrun1 run1 0 {vdd}
x1 vdd1 pump1 gate0 run1 0 0 run1 vref nbias1 0 passdev
iload1 pump1 0 300u
vdd2 vdd2 0 {vdd}
x2 vdd2 pump2 gate0 run1 0 0 run1 vref nbias2 0 passdev
vpump2 pump2 0 1.9

* clamp with no load: fb rises as after a lost clock, so the amplifier pulls the gate low;
* the amplifier slews at about 0.2 V/us, so the clamp is read 20 us after the ramp
vrun run 0 pwl(0 0 0.5u 0 0.51u {vdd} 35u {vdd} 35.01u 0)
vrunb runb 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0 35u 0 35.01u {vdd})
vfb fb 0 pwl(0 -0.3 5u -0.3 10u 0.3)
x3 vdd pump3 pg3 run runb 0 run vref nbias3 0 passdev
x5 0 fb pg3 vdd 0 vdd 0 erroramp

* gap hold: gate driven fully on, GAP high from 36 to 38 us
vdd4 vdd4 0 {vdd}
vgap gap4 0 pwl(0 0 36u 0 36.01u {vdd} 38u {vdd} 38.01u 0)
x4 vdd4 pump4 gate0 run1 0 gap4 run1 vref nbias4 0 passdev
vpump4 pump4 0 1.9

* supply current of the cell alone with the pass device off
vdd6 vdd6 0 {vdd}
x6 vdd6 pump6 vdd6 run1 0 0 run1 vref nbias6 0 passdev
vpump6 pump6 0 1.9

.control
set num_threads=1
save vdd vdd1 pump1 pump2 pump3 pg3 i(vdd1) i(vpump2) i(vpump4) x4.pgate i(vdd6)
op
let drop_300u_v = v(vdd1) - v(pump1)
let full_on_ma = abs(1e3 * i(vpump2))
echo "drop_300u_v = $&drop_300u_v"
echo "full_on_ma = $&full_on_ma"

tran 5n 40u
meas tran clamp_peak_v max v(pump3) from=0.5u to=35u
meas tran clamp_v avg v(pump3) from=30u to=35u
meas tran pg_run_v avg v(pg3) from=30u to=35u
meas tran pump_off_v find v(pump3) at=40u
meas tran pg_off_v find v(pg3) at=40u
echo "clamp_peak_v = $&clamp_peak_v"
echo "clamp_v = $&clamp_v"
echo "pg_clamped_v = $&pg_run_v"
echo "pump_off_v = $&pump_off_v"
meas tran pass_on avg i(vpump4) from=35u to=36u
meas tran pass_gap avg i(vpump4) from=37u to=38u
meas tran pgate_gap_v min v(x4.pgate) from=36.1u to=38u
meas tran idd_cell avg i(vdd6) from=30u to=35u
let gap_on_ma = abs(1e3 * pass_on)
let gap_held_ua = abs(1e6 * pass_gap)
let idd_cell_ua = -1e6 * idd_cell
echo "pg_off_v = $&pg_off_v"
echo "gap_on_ma = $&gap_on_ma"
echo "gap_held_ua = $&gap_held_ua"
echo "pgate_gap_v = $&pgate_gap_v"
echo "idd_cell_ua = $&idd_cell_ua"
.endc
.end

* driver and stage testbench: switch gate drive at a held output
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/driver.spice
.include build/netlist/stage.spice
.temp 27
.param vdd=3.3 vpump=1.9 vout=-1.8

* phases, 10 MHz, 1 ns edges
vpa pa 0 pulse(0 {vdd} 2n 1n 1n 42n 100n)
vpb pb 0 pulse(0 {vdd} 52n 1n 1n 42n 100n)
vs1 s1 0 pulse(0 {vdd} 57n 1n 1n 33n 100n)
vs2 s2 0 pulse(0 {vdd} 7n 1n 1n 33n 100n)

vvpump vpump 0 {vpump}
vvout out 0 {vout}

xd pa pb s1 s2 vpump 0 out ba bb goa gob gia gib 0 driver
xs 0 out ba bb goa gob gia gib 0 stage

.save v(out) v(ba) v(bb) v(goa) v(gob) v(gia) v(gib) v(xs.na) v(xs.nb) i(vvpump) i(vvout)
.save v(xd.y1) v(xd.y2) v(xd.x1) v(xd.x2) v(s1) v(s2) v(pa) v(pb)

.control
set num_threads=1
tran 50p 2.1u
write build/run_core/driver_tb.raw

* gate to the lower channel terminal
let low_a_out = (v(xs.na) + v(out) - abs(v(xs.na) - v(out))) / 2
let low_b_out = (v(xs.nb) + v(out) - abs(v(xs.nb) - v(out))) / 2
let low_a_in = (v(xs.na) - abs(v(xs.na))) / 2
let low_b_in = (v(xs.nb) - abs(v(xs.nb))) / 2
let vgs_moa = v(goa) - low_a_out
let vgs_mob = v(gob) - low_b_out
let vgs_mia = v(gia) - low_a_in
let vgs_mib = v(gib) - low_b_in

* last period: s2 high 2.007 to 2.041 us, s1 high 2.057 to 2.091 us
meas tran moa_von min vgs_moa from=2.060u to=2.090u
meas tran mib_von min vgs_mib from=2.060u to=2.090u
meas tran mia_von min vgs_mia from=2.010u to=2.040u
meas tran mob_von min vgs_mob from=2.010u to=2.040u
meas tran moa_voff max vgs_moa from=1.995u to=2.056u
meas tran mib_voff max vgs_mib from=1.995u to=2.056u
meas tran mia_voff max vgs_mia from=2.045u to=2.100u
meas tran mob_voff max vgs_mob from=2.045u to=2.100u
meas tran ipump avg i(vvpump) from=2.0u to=2.1u
meas tran iout avg i(vvout) from=2.0u to=2.1u
meas tran y2_max max v(xd.y2) from=2.0u to=2.1u
meas tran gia_max max v(gia) from=2.0u to=2.1u
meas tran goa_max max v(goa) from=2.0u to=2.1u

echo "vgs figures are gate to the lower channel terminal, volts"
echo "moa_von = $&moa_von"
echo "moa_voff = $&moa_voff"
echo "mob_von = $&mob_von"
echo "mob_voff = $&mob_voff"
echo "mia_von = $&mia_von"
echo "mia_voff = $&mia_voff"
echo "mib_von = $&mib_von"
echo "mib_voff = $&mib_voff"
let ipump_ua = -1e6 * ipump
let iout_ua = 1e6 * iout
echo "ipump_ua = $&ipump_ua"
echo "iout_ua = $&iout_ua"
echo "y2_max = $&y2_max"
echo "gia_max = $&gia_max"
echo "goa_max = $&goa_max"
.endc
.end

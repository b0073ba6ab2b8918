* driver and stage testbench: switch gate drive at a held output, VPUMP 1.9 and 1.2 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/driver.spice
.include build/netlist/stage.spice
.temp 27
.param vdd=3.3

* phases, 10 MHz, 1 ns edges
vpa pa 0 pulse(0 {vdd} 2n 1n 1n 42n 100n)
vpb pb 0 pulse(0 {vdd} 52n 1n 1n 42n 100n)
vs1 s1 0 pulse(0 {vdd} 57n 1n 1n 33n 100n)
vs2 s2 0 pulse(0 {vdd} 7n 1n 1n 33n 100n)

* stage at VPUMP 1.9 V, output held near -0.95 VPUMP
vvpump_hi vsrc_hi 0 1.90
rvpump_hi vsrc_hi vpump_hi 1
cvpump_hi vpump_hi 0 200p
vvout_hi out_hi 0 -1.805
vhold_hi hold_hi 0 -1.805
xd_hi pa pb s1 s2 vpump_hi out_hi ba_hi bb_hi goa_hi gob_hi gia_hi gib_hi 0 driver
xs_hi 0 out_hi ba_hi bb_hi goa_hi gob_hi gia_hi gib_hi hold_hi 0 stage
.save v(out_hi) v(goa_hi) v(gob_hi) v(gia_hi) v(gib_hi) v(xs_hi.na) v(xs_hi.nb) i(vvpump_hi)

* stage at VPUMP 1.2 V, output held near -0.95 VPUMP
vvpump_lo vsrc_lo 0 1.20
rvpump_lo vsrc_lo vpump_lo 1
cvpump_lo vpump_lo 0 200p
vvout_lo out_lo 0 -1.140
vhold_lo hold_lo 0 -1.140
xd_lo pa pb s1 s2 vpump_lo out_lo ba_lo bb_lo goa_lo gob_lo gia_lo gib_lo 0 driver
xs_lo 0 out_lo ba_lo bb_lo goa_lo gob_lo gia_lo gib_lo hold_lo 0 stage
.save v(out_lo) v(goa_lo) v(gob_lo) v(gia_lo) v(gib_lo) v(xs_lo.na) v(xs_lo.nb) i(vvpump_lo)

.control
set num_threads=1
tran 50p 2.1u

* gate to the lower channel terminal, VPUMP 1.9 V
let na = v(xs_hi.na)
let nb = v(xs_hi.nb)
let out = v(out_hi)
let low_a_out = (na + out - abs(na - out)) / 2
let low_b_out = (nb + out - abs(nb - out)) / 2
let low_a_in = (na - abs(na)) / 2
let low_b_in = (nb - abs(nb)) / 2
let vgs_moa = v(goa_hi) - low_a_out
let vgs_mob = v(gob_hi) - low_b_out
let vgs_mia = v(gia_hi) - low_a_in
let vgs_mib = v(gib_hi) - low_b_in
meas tran moa_von_hi min vgs_moa from=2.060u to=2.090u
meas tran mib_von_hi min vgs_mib from=2.060u to=2.090u
meas tran mia_von_hi min vgs_mia from=2.010u to=2.040u
meas tran mob_von_hi min vgs_mob from=2.010u to=2.040u
meas tran moa_voff_hi max vgs_moa from=1.995u to=2.056u
meas tran mib_voff_hi max vgs_mib from=1.995u to=2.056u
meas tran mia_voff_hi max vgs_mia from=2.045u to=2.100u
meas tran mob_voff_hi max vgs_mob from=2.045u to=2.100u
meas tran ipump_hi avg i(vvpump_hi) from=2.0u to=2.1u

* gate to the lower channel terminal, VPUMP 1.2 V
let na = v(xs_lo.na)
let nb = v(xs_lo.nb)
let out = v(out_lo)
let low_a_out = (na + out - abs(na - out)) / 2
let low_b_out = (nb + out - abs(nb - out)) / 2
let low_a_in = (na - abs(na)) / 2
let low_b_in = (nb - abs(nb)) / 2
let vgs_moa = v(goa_lo) - low_a_out
let vgs_mob = v(gob_lo) - low_b_out
let vgs_mia = v(gia_lo) - low_a_in
let vgs_mib = v(gib_lo) - low_b_in
meas tran moa_von_lo min vgs_moa from=2.060u to=2.090u
meas tran mib_von_lo min vgs_mib from=2.060u to=2.090u
meas tran mia_von_lo min vgs_mia from=2.010u to=2.040u
meas tran mob_von_lo min vgs_mob from=2.010u to=2.040u
meas tran moa_voff_lo max vgs_moa from=1.995u to=2.056u
meas tran mib_voff_lo max vgs_mib from=1.995u to=2.056u
meas tran mia_voff_lo max vgs_mia from=2.045u to=2.100u
meas tran mob_voff_lo max vgs_mob from=2.045u to=2.100u
meas tran ipump_lo avg i(vvpump_lo) from=2.0u to=2.1u

echo "# vgs: gate to the lower channel terminal, volts; last period, s2 high 2.007 to 2.041 us, s1 high 2.057 to 2.091 us"
echo "moa_von_hi = $&moa_von_hi"
echo "moa_voff_hi = $&moa_voff_hi"
echo "mob_von_hi = $&mob_von_hi"
echo "mob_voff_hi = $&mob_voff_hi"
echo "mia_von_hi = $&mia_von_hi"
echo "mia_voff_hi = $&mia_voff_hi"
echo "mib_von_hi = $&mib_von_hi"
echo "mib_voff_hi = $&mib_voff_hi"
let ipump_ua_hi = -1e6 * ipump_hi
echo "ipump_ua_hi = $&ipump_ua_hi"
echo "moa_von_lo = $&moa_von_lo"
echo "moa_voff_lo = $&moa_voff_lo"
echo "mob_von_lo = $&mob_von_lo"
echo "mob_voff_lo = $&mob_voff_lo"
echo "mia_von_lo = $&mia_von_lo"
echo "mia_voff_lo = $&mia_voff_lo"
echo "mib_von_lo = $&mib_von_lo"
echo "mib_voff_lo = $&mib_voff_lo"
let ipump_ua_lo = -1e6 * ipump_lo
echo "ipump_ua_lo = $&ipump_ua_lo"
.endc
.end

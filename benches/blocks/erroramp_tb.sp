* erroramp testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/erroramp.spice
.include build/netlist/passdev.spice
.temp 27
.param vdd=3.3 vref=1.2 vpump=1.9 ipump=300u

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 {vref}
vrun run 0 {vdd}
vrunb runb 0 0

* amplifier into the pass device, vpump held by a dc servo on inm
x1 0 inm pg vdda 0 vdda 0 erroramp
x2 vdd vpump pg run runb 0 vdd vref nbias2 0 passdev
rpump vpump 0 {vpump/ipump}
eservo servo 0 vol='vpump - v(vpump)'
lservo servo inm 1e12
cservo inm ac_in 1
vac ac_in 0 dc 0 ac 1

* limits of the output, and steps from one limit to the other into a pass device
* whose drain is held below the vpump clamp
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vstep step 0 dc 0.3 pwl(0 0.3 2u 0.3 2.01u -0.3 7u -0.3 7.01u 0.3)
x3 0 step outlow vddb 0 vddb 0 erroramp
x5 vddb vheld outlow run runb 0 vddb vref nbias5 0 passdev
vheld vheld 0 1.9
vneg neg 0 -0.1
x4 0 neg outhigh vddc 0 vddc 0 erroramp
chigh outhigh 0 1p

.control
set num_threads=1
save vdd inm pg vpump outlow outhigh i(vdda) i(vddb)
op
let offset_mv = abs(1e3 * v(inm))
let supply_ua = -1e6 * i(vdda)
let out_low_v = v(outlow)
let out_high_v = v(outhigh)
let headroom_low_v = v(vdd) - v(outlow)
let pg_v = v(pg)
echo "pg_v = $&pg_v"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "vdd_minus_out_low_v = $&headroom_low_v"

ac dec 50 1 100meg
* inm is the inverting input, so the gain from inp is -out/inm
let gain = -v(pg) / v(inm)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac gain_150k find gain_db at=150k
meas ac phase_150k find phase_deg at=150k
meas ac ugf when gain_db=0 fall=last
meas ac phase_ugf find phase_deg when gain_db=0 fall=last
let gain_150k_vv = 10^(gain_150k / 20)
let ugf_mhz = ugf / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gain_150k = $&gain_150k_vv"
echo "phase_150k_deg = $&phase_150k"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_ugf_deg = $&phase_ugf"

tran 5n 12u
meas tran low_level avg v(outlow) from=1.5u to=2u
meas tran high_level avg v(outlow) from=5.5u to=6u
let level_90 = low_level + 0.9 * (high_level - low_level)
let recovery = -1
meas tran recovery when v(outlow)=$&level_90 rise=1
if recovery > 2u
  let recovery_us = 1e6 * (recovery - 2.01u)
  echo "recovery_us = $&recovery_us"
end

* slew between 20 and 80 % of the swing, up after 2 us and down after 7 us
let swing = high_level - low_level
let level_20 = low_level + 0.2 * swing
let level_80 = low_level + 0.8 * swing
let up_20 = -1
let up_80 = -1
let down_80 = -1
let down_20 = -1
meas tran up_20 when v(outlow)=$&level_20 rise=1 from=2u to=7u
meas tran up_80 when v(outlow)=$&level_80 rise=1 from=2u to=7u
meas tran down_80 when v(outlow)=$&level_80 fall=1 from=7u to=12u
meas tran down_20 when v(outlow)=$&level_20 fall=1 from=7u to=12u
if up_80 > up_20 & up_20 > 2u
  let slew_up_v_us = 0.6 * swing / (1e6 * (up_80 - up_20))
  echo "slew_up_v_us = $&slew_up_v_us"
end
if down_20 > down_80 & down_80 > 7u
  let slew_down_v_us = 0.6 * swing / (1e6 * (down_20 - down_80))
  echo "slew_down_v_us = $&slew_down_v_us"
end
.endc
.end

from spice import ROOT, require, run_deck

VPUMP_HELD = 1.9
VOUT_FORCED = (-5.0, -5.3)
VPUMP_LOW = 0.5


def pump(setup):
    low, high = VOUT_FORCED
    body = f"""
.include {ROOT / 'spice/pumpcore.spice'}

* VPUMP fed through 1 kOhm, so that the reservoir carries the ripple as the pass device leaves it
vvpump vpump_src 0 {VPUMP_HELD + 0.5}
rvpump vpump_src vpump 1k
cvpump vpump 0 200p

* phases from the clock generator, as in the circuit, released from the start
vvdd vdd 0 {setup['vdd']}
vvccd vccd 0 {setup['vccd']}
vclk clk_src 0 pulse(0 {setup['vccd']} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
xlsclk clk clkh clkhb vccd vdd 0 lvlshift
xlsen vccd enh enhb vccd vdd 0 lvlshift
* the missing-edge detector's bias tied off: the clock never stops here
xclk clkh enh vdd 0 pa pb s1 s2 run runb gap vdd 0 clkgen

xdut pa pb s1 s2 vpump vout vout 0 pumpcore

* output forced at two levels through 10 Ohm
vforce force 0 pwl(0 {low} 2u {low} 2.05u {high})
rforce force vout 10
cout vout 0 300p

.ic v(vout)={low} v(xdut.n1)={low / 3:.3f} v(xdut.n2)={2 * low / 3:.3f}
.save v(vout) v(vpump) i(vvpump) i(vforce)

.control
set num_threads=1
tran 100p 4u
rusage time
meas tran vout_a avg v(vout) from=1u to=2u
meas tran vout_b avg v(vout) from=3u to=4u
meas tran iout_a avg i(vforce) from=1u to=2u
meas tran iout_b avg i(vforce) from=3u to=4u
meas tran iout_late avg i(vforce) from=1.5u to=2u
meas tran vpump_a avg v(vpump) from=1u to=2u
meas tran vpump_b avg v(vpump) from=3u to=4u
meas tran ipump_a avg i(vvpump) from=1u to=2u
meas tran ipump_b avg i(vvpump) from=3u to=4u
echo "vout_a = $&vout_a"
echo "vout_b = $&vout_b"
echo "iout_a = $&iout_a"
echo "iout_b = $&iout_b"
echo "iout_late = $&iout_late"
echo "vpump_a = $&vpump_a"
echo "vpump_b = $&vpump_b"
echo "ipump_a = $&ipump_a"
echo "ipump_b = $&ipump_b"
.endc
"""
    values = run_deck(setup, "pump", "negpump model: pump core at a held VPUMP and its clock generator, output forced at two levels", body)
    names = ["vout_a", "vout_b", "vpump_a", "vpump_b", "iout_a", "iout_b", "iout_late", "ipump_a", "ipump_b"]
    return dict(zip(names, require(values, names, "the pump bench")))


def passdev(setup, vpump):
    vdd = setup["vdd"]
    body = f"""
vvdd vdd 0 {vdd}
vrun run 0 {vdd}
vrunb runb 0 0
vvref vref 0 {setup['vref']}

* gate swept at the working VPUMP
xsweep vdd vpump pg run runb 0 vdd vref nb_xsweep 0 passdev
vvpump vpump 0 {vpump:.4f}
vpg pg 0 0

* the same at a low VPUMP, where the drain voltage lowers the threshold
xlow vdd vlow pglow run runb 0 vdd vref nb_xlow 0 passdev
vvlow vlow 0 {VPUMP_LOW}
vpglow pglow 0 0

* reservoir charged by a ramp with the device off
xres vdd vres vdd run runb 0 vdd vref nb_xres 0 passdev
vres vres 0 pwl(0 1.0 0.2u 1.0 1.2u 2.0 2u 2.0)

.control
set num_threads=1
set wr_singlescale
dc vpg 0 {vdd} 0.01
let ipass = i(vvpump)
wrdata pass_sweep.dat ipass
dc vpglow 0 {vdd} 0.01
let ilow = i(vvlow)
wrdata pass_low.dat ilow
tran 1n 2u
meas tran iramp avg i(vres) from=0.5u to=1u
meas tran ihold avg i(vres) from=1.6u to=2u
let reservoir_f = (ihold - iramp) * 1e-6
echo "reservoir_f = $&reservoir_f"
.endc
"""
    values = run_deck(setup, "passdev", "negpump model: pass device against its gate voltage, and its reservoir", body)
    (reservoir,) = require(values, ["reservoir_f"], "the pass device bench")
    return setup["dir"] / "pass_sweep.dat", setup["dir"] / "pass_low.dat", reservoir


def amplifier(setup, vpump, pg_operating):
    vdd = setup["vdd"]
    supplies = f"""
vvdd vdd 0 {vdd}
vrun run 0 {vdd}
vrunb runb 0 0
vvref vref 0 {setup['vref']}
vvpump vpump 0 {vpump:.4f}
"""
    body = supplies + f"""
* amplifier into the pass gate, held at the working gate voltage by a dc servo on inm
xamp 0 inm pg vdd 0 vdd 0 erroramp
xpass vdd vpump pg run runb 0 vdd vref nb_xpass 0 passdev
eservo servo 0 vol='v(pg) - {pg_operating:.4f}'
lservo servo inm 1e12
cservo inm ac_in 1
vac ac_in 0 dc 0 ac 1

* output limits, each into a pass gate
xlow 0 high outlow vdd 0 vdd 0 erroramp
xpasslow vdd vpump outlow run runb 0 vdd vref nb_xpasslow 0 passdev
vhigh high 0 0.3
xhigh 0 low outhigh vdd 0 vdd 0 erroramp
xpasshigh vdd vpump outhigh run runb 0 vdd vref nb_xpasshigh 0 passdev
vlow low 0 -0.3

* clamp: the amplifier at its low limit and VPUMP swept, with and without the clamp;
* the second reference sits far above the range, which takes that clamp out
xclampamp 0 high pgc vdd 0 vdd 0 erroramp
xclamp vdd vclamp pgc run runb 0 vdd vref nb_xclamp 0 passdev
vclamp vclamp 0 {vpump:.4f}
xfreeamp 0 high pgf vdd 0 vdd 0 erroramp
xfree vdd vfree pgf run runb 0 vdd vfar nb_xfree 0 passdev
vfree vfree vfreesrc 0
efree vfreesrc 0 vclamp 0 1
vfar vfar 0 3.0

.control
set num_threads=1
set wr_singlescale
op
let offset_v = v(inm)
let pg_v = v(pg)
let out_low_v = v(outlow)
let out_high_v = v(outhigh)
echo "offset_v = $&offset_v"
echo "pg_v = $&pg_v"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
ac dec 40 0.1 300meg
let gain = -v(pg) / v(inm)
let gain_mag = abs(gain)
let gain_phase = 180 / pi * cph(gain)
wrdata amp_ac.dat gain_mag gain_phase
dc vclamp {vpump:.3f} {vdd - 0.05:.3f} 0.005
let clamped = i(vclamp)
let free = i(vfree)
wrdata amp_clamp.dat clamped free
.endc
"""
    values = run_deck(setup, "amplifier", "negpump model: error amplifier at the working gate voltage", body)
    names = ["offset_v", "pg_v", "out_low_v", "out_high_v"]
    figures = dict(zip(names, require(values, names, "the amplifier bench")))

    # release in a deck of its own, since the servo's inductor crawls in a transient
    body = supplies + f"""
* release: RUN rises at 1 us with FB a little above the trip point and VPUMP low
xrelamp 0 above pgr vdd 0 vdd 0 erroramp
xrel vdd vlow pgr runr runbr 0 vdd vref nb_xrel 0 passdev
vabove above 0 0.025
vvlow vlow 0 0.5
vrunr runr 0 pwl(0 0 1u 0 1.01u {vdd})
vrunbr runbr 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

.control
set num_threads=1
tran 5n 1.5u
meas tran pg_release avg v(pgr) from=1.15u to=1.2u
echo "pg_release_v = $&pg_release"
.endc
"""
    values = run_deck(setup, "amplifier_steps", "negpump model: error amplifier released by RUN", body)
    names = ["pg_release_v"]
    figures.update(zip(names, require(values, names, "the amplifier's step bench")))
    return figures, setup["dir"] / "amp_ac.dat", setup["dir"] / "amp_clamp.dat"


def divider(setup):
    vdd, vref = setup["vdd"], setup["vref"]
    body = f"""
* tap against the output at two levels; each reference through 1 kOhm as in the benches
vvdd vdd 0 {vdd}
vref1 ref1 0 {vref}
rref1 ref1 vref1 1k
vout1 out1 0 -5.0
xdiv1 vref1 fb1 ss1 out1 vdd 0 0 divider
vref2 ref2 0 {vref}
rref2 ref2 vref2 1k
vout2 out2 0 -5.5
xdiv2 vref2 fb2 ss2 out2 vdd 0 0 divider

* soft-start ramp released at 1 us with the output at GND, as at a start
vref3 ref3 0 {vref}
rref3 ref3 vref3 1k
vout3 out3 0 0
vrun run 0 pwl(0 0 1u 0 1.001u {vdd})
vrunb runb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xdiv3 vref3 fb3 ss3 out3 run runb 0 divider

* a 1 V step of the output, which reaches FB at once through the feed-forward capacitor
vref4 ref4 0 {vref}
rref4 ref4 vref4 1k
vout4 out4 0 pwl(0 -5.0 20u -5.0 20.002u -6.0)
xdiv4 vref4 fb4 ss4 out4 vdd 0 0 divider

* each FB and SS loaded by the amplifier, its output into a pass gate
vvpump vpump 0 1.8
xamp3 ss3 fb3 pg3 vdd 0 vdd 0 erroramp
xpass3 vdd vpump pg3 vdd 0 0 vdd vref3 nb_xpass3 0 passdev
xamp4 ss4 fb4 pg4 vdd 0 vdd 0 erroramp
xpass4 vdd vpump pg4 vdd 0 0 vdd vref4 nb_xpass4 0 passdev

.control
set num_threads=1
op
let j_a = v(xdiv1.j)
let fb_a = v(fb1)
let j_b = v(xdiv2.j)
let fb_b = v(fb2)
echo "j_a = $&j_a"
echo "fb_a = $&fb_a"
echo "j_b = $&j_b"
echo "fb_b = $&fb_b"
tran 10n 31u
set wr_singlescale
wrdata divider_step.dat v(xdiv4.j) v(fb4) v(out4)
meas tran fb_before find v(fb4) at=19.9u
meas tran fb_after find v(fb4) at=20.01u
let lead_share = (fb_after - fb_before) / -1.0
echo "lead_share = $&lead_share"

* ramp rate at SS between 80 and 20 % of its start
meas tran ss_start find v(ss3) at=0.99u
meas tran ss_kicked find v(ss3) at=1.02u
let soft_start_kick = ss_start - ss_kicked
echo "soft_start_kick = $&soft_start_kick"
meas tran ss_end find v(ss3) at=19u
let level_hi = 0.8 * ss_start
let level_lo = 0.2 * ss_start
meas tran t_hi when v(ss3)=$&level_hi fall=1
meas tran t_lo when v(ss3)=$&level_lo fall=1
let soft_start_rate = (level_hi - level_lo) / (t_lo - t_hi)
echo "ss_start = $&ss_start"
echo "ss_end = $&ss_end"
echo "soft_start_rate = $&soft_start_rate"
.endc
"""
    values = run_deck(setup, "divider", "negpump model: divider ratios, soft-start ramp and output step", body)
    names = ["j_a", "fb_a", "j_b", "fb_b", "ss_start", "ss_end", "soft_start_rate", "soft_start_kick", "lead_share"]
    return dict(zip(names, require(values, names, "the divider bench"))), setup["dir"] / "divider_step.dat"


def pulldown(setup, vpump):
    vdd = setup["vdd"]
    body = f"""
* RUN rises at 0.5 us, so that the GO latch starts from its reset state
vvdd vdd 0 {vdd}
vvref vref_src 0 {setup['vref']}
rvref vref_src vref 1k
vrun run 0 pwl(0 0 0.5u 0 0.51u {vdd})
vrunb runb 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)

* release level: VPUMP ramped at 1 V/us with RUN high, near its rate at start-up
xramp vout1 hold1 go1 ramp run runb vref vdd 0 pulldown
vramp ramp 0 pwl(0 0 1u 0 3.2u 2.2)
vout1 vout1 0 0

* VPUMP load at the working level
xload vout2 hold2 go2 vpump run runb vref vdd 0 pulldown
vvpump vpump 0 {vpump:.4f}
vout2 vout2 0 -5.0

* on-resistance with RUN low, output 0.5 V below GND
xhold vout3 hold3 go3 0 0 vdd vref vdd 0 pulldown
vout3 vout3 0 -0.5

.control
set num_threads=1
tran 5n 12u
meas tran release_v find v(ramp) when v(go1)={vdd / 2} rise=1
meas tran vpump_load avg i(vvpump) from=10u to=12u
meas tran hold_current avg i(vout3) from=10u to=12u
let vpump_load_a = -vpump_load
let hold_ohm = 0.5 / hold_current
echo "release_v = $&release_v"
echo "vpump_load_a = $&vpump_load_a"
echo "hold_ohm = $&hold_ohm"
.endc
"""
    values = run_deck(setup, "pulldown", "negpump model: pulldown release level, VPUMP load and hold resistance", body)
    names = ["release_v", "vpump_load_a", "hold_ohm"]
    return dict(zip(names, require(values, names, "the pulldown bench")))

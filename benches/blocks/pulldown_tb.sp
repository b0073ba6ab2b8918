* pulldown testbench: idle hold, release, regulation and disable of the output rail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/pulldown.spice
.temp 27
.param vdd=3.3 iload=50u vtarget=-5.15

* supply, reference and run, enable at 1 us, disable at 36 us
vvdd vdd 0 {vdd}
vvref vref_src 0 1.2
rvref vref_src vref 1k
vrun run_src 0 pwl(0 0 1u 0 1.002u {vdd} 36u {vdd} 36.002u 0)
vrunb runb_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 36u 0 36.002u {vdd})
rrun run_src run 1k
rrunb runb_src runb 1k

* pump supply: fast to 1.6 V, then 20 mV/us through the release, a dip to 1.45 V
* as the first transfers would pull, 1.7 V at no load and 1.9 V to the disable
vvpump vpump_src 0 pwl(0 0 1u 0 3u 1.6 23u 2.0 24u 1.45 25u 1.7 27u 1.7 28u 1.9 36u 1.9 37u 0)
rvpump vpump_src vpump 100
cvpump vpump 0 10p

* pump stand-in: 8 kohm from GO to disable, settling VOUT at vtarget
vpsrc psrc 0 {vtarget - 8k * iload}
spump psrc vout go 0 pumpsw
.model pumpsw sw vt={vdd / 2} vh=0.1 ron=8k roff=1e12

* rail: 200 pF off chip and 150 pF on chip, load pushed in from GND
cout vout 0 350p
iload 0 vout {iload}
vsense vout vout_cell 0

x1 vout_cell hold go vpump run runb vref vdd 0 pulldown

* nine stage ties on HOLD
.subckt tie gate well
xm 0 gate 0 well sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends
xt1 hold vout tie
xt2 hold vout tie
xt3 hold vout tie
xt4 hold vout tie
xt5 hold vout tie
xt6 hold vout tie
xt7 hold vout tie
xt8 hold vout tie
xt9 hold vout tie

* switch-gate track beside HOLD: 50 fF of 2 VPUMP edges at 10 MHz from 28 us
vkclk kclk 0 pulse(0 1 20n 1n 1n 49n 100n)
bkick kick 0 v = 3.8 * v(kclk) * (time > 28u) * (time < 36u)
ckick kick hold 50f

.save v(vout) v(hold) v(vpump) v(run) v(runb) v(vdd) v(vref) i(vvdd) i(vsense) i(vvpump) i(vvref)
.save v(x1.pu) v(go) v(x1.lo) v(x1.bias) v(x1.tap) v(x1.k1) v(x1.k2)
.save v(x1.mg) v(x1.ts) v(x1.nb) v(x1.dtop) v(x1.kick) v(x1.sw)
.save @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 2n 40u
let hold_gap = v(hold) - v(vout)

* idle and release
let release_at = -1
let go_at = -1
meas tran release_at when hold_gap=0.5 fall=1 td=1u
meas tran go_at when v(go)={vdd / 2} rise=1 td=1u
meas tran vout_idle_max max v(vout) from=0 to=36u
meas tran vout_idle avg v(vout) from=0.5u to=1u
meas tran hold_idle avg v(hold) from=0.5u to=1u
meas tran idd_idle avg i(vvdd) from=0.5u to=1u
let vout_idle_max_mv = 1e3 * vout_idle_max
let vout_hold_mv = 1e3 * vout_idle
let idd_idle_ua = -1e6 * idd_idle
echo "vout_idle_max_mv = $&vout_idle_max_mv"
echo "vout_hold_mv = $&vout_hold_mv"
echo "hold_idle_v = $&hold_idle"
echo "idd_idle_ua = $&idd_idle_ua"

* comparator at work, VPUMP still below the release
meas tran idd_compare avg i(vvdd) from=5u to=7u
meas tran iref_compare avg i(vvref) from=5u to=7u
let idd_compare_ua = -1e6 * idd_compare
let iref_compare_na = 1e9 * abs(iref_compare)
echo "idd_compare_ua = $&idd_compare_ua"
echo "iref_compare_na = $&iref_compare_na"

if go_at > 0
  meas tran release_vpump find v(vpump) at=go_at
  meas tran go_min min v(go) from={go_at + 0.2u} to=36u
  let release_error_pct = 100 * abs(release_vpump / 1.8 - 1)
  let go_min_v = go_min
  echo "release_vpump_v = $&release_vpump"
  echo "release_error_pct = $&release_error_pct"
  echo "go_min_v = $&go_min_v"
else
  echo "error: GO never rose"
end
if release_at > 0
  let release_delay_ns = 1e9 * (release_at - go_at)
  echo "release_delay_ns = $&release_delay_ns"
else
  echo "error: HOLD never released"
end

* regulation window, kicks on HOLD included
meas tran vout_run avg v(vout) from=32u to=36u
meas tran hold_run_max max hold_gap from=32u to=36u
meas tran hold_run_min min hold_gap from=32u to=36u
meas tran leak avg @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] from=32u to=36u
meas tran idd_run avg i(vvdd) from=32u to=36u
meas tran ipump_run avg i(vvpump) from=32u to=36u
meas tran iref_run avg i(vvref) from=32u to=36u
meas tran ivout avg i(vsense) from=32u to=36u
let hold_run_v = max(abs(hold_run_max), abs(hold_run_min))
let leak_na = 1e9 * abs(leak)
let idd_na = -1e9 * idd_run
let ipump_na = -1e9 * ipump_run
let iref_na = 1e9 * abs(iref_run)
let ivout_ua = 1e6 * abs(ivout)
echo "vout_run_v = $&vout_run"
echo "hold_run_v = $&hold_run_v"
echo "leak_na = $&leak_na"
echo "idd_na = $&idd_na"
echo "ipump_na = $&ipump_na"
echo "iref_na = $&iref_na"
echo "ivout_ua = $&ivout_ua"

* disable
let discharged_at = -1
let hold_up_at = -1
meas tran discharged_at when v(vout)=-0.5 rise=1 td=36u
meas tran hold_up_at when hold_gap=2 rise=1 td=36u
meas tran hold_disable_max max hold_gap from=36u to=40u
echo "hold_disable_max_v = $&hold_disable_max"
if hold_up_at > 0
  let hold_rise_ns = 1e9 * (hold_up_at - 36.001u)
  echo "hold_rise_ns = $&hold_rise_ns"
else
  echo "error: HOLD did not rise at disable"
end
if discharged_at > 0
  let discharge_us = 1e6 * (discharged_at - 36.001u)
  echo "discharge_us = $&discharge_us"
else
  echo "error: VOUT not discharged"
end

* device stress over the whole run
let gnd = 0 * v(vout)
let vout = v(vout)
let hold = v(hold)
let vdd = v(vdd)
let vpump = v(vpump)
let vref = v(vref)
let run = v(run)
let runb = v(runb)
let pu = v(x1.pu)
let go = v(go)
let lo = v(x1.lo)
let bias = v(x1.bias)
let tap = v(x1.tap)
let k1 = v(x1.k1)
let k2 = v(x1.k2)
let mg = v(x1.mg)
let ts = v(x1.ts)
let nb = v(x1.nb)
let dtop = v(x1.dtop)
let kick = v(x1.kick)
let sw = v(x1.sw)

* gate to source, drain and body of every device
let gate_max_v = 0
let failed = 0
foreach pair kick-hold kick-vout hold-gnd hold-vout go-pu go-vdd go-gnd gnd-hold gnd-pu gnd-vdd hold-k1 k1-k2 k2-vout k1-vout go-vpump go-dtop vref-mg vref-ts vref-gnd tap-lo tap-ts tap-gnd mg-vdd mg-lo nb-ts nb-gnd go-bias go-nb runb-bias runb-sw runb-vdd gnd-sw gnd-nb go-lo run-lo run-vdd lo-go lo-vdd runb-go runb-gnd lo-gnd
  let stress = -1
  let stress = vecmax(abs($pair))
  if stress < 0
    let failed = 1
  end
  if stress > gate_max_v
    let gate_max_v = stress
  end
end

* drain to source
let vds_max_v = 0
foreach pair hold-vout gnd-vout pu-vdd pu-gnd hold-pu hold-k1 k1-k2 k2-vout dtop-vpump mg-ts lo-ts mg-vdd lo-vdd ts-gnd nb-gnd bias-vdd sw-bias nb-sw lo-gnd go-vdd go-gnd
  let stress = -1
  let stress = vecmax(abs($pair))
  if stress < 0
    let failed = 1
  end
  if stress > vds_max_v
    let vds_max_v = stress
  end
end

if failed > 0
  echo "error: a stress node is missing"
else
  echo "gate_max_v = $&gate_max_v"
  echo "vds_max_v = $&vds_max_v"
end
.endc
.end

* pulldown testbench: idle hold, release, regulation and disable of the output rail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/pulldown.spice
.temp 27
.param vdd=3.3 iload=50u vtarget=-5.15

* supply and run, enable at 1 us, disable at 18 us
vvdd vdd 0 {vdd}
vrun run_src 0 pwl(0 0 1u 0 1.002u {vdd} 18u {vdd} 18.002u 0)
vrunb runb_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 18u 0 18.002u {vdd})
rrun run_src run 1k
rrunb runb_src runb 1k

* pump supply ramps to 1.9 V in 3 us and is discharged within 1 us of disable
vvpump vpump_src 0 pwl(0 0 1u 0 4u 1.9 18u 1.9 19u 0)
rvpump vpump_src vpump 100
cvpump vpump 0 10p

* pump stand-in: 8 kohm from VPUMP = 1.3 V until disable, settling VOUT at vtarget
vpsrc psrc 0 {vtarget - 8k * iload}
vswctl swctl 0 pwl(0 0 3.05u 0 3.052u 1 18u 1 18.002u 0)
spump psrc vout swctl 0 pumpsw
.model pumpsw sw vt=0.5 vh=0.1 ron=8k roff=1e12

* rail: 200 pF off chip and 100 pF on chip, load pushed in from GND
cout vout 0 300p
iload 0 vout {iload}
vsense vout vout_cell 0

x1 vout_cell hold go vpump run runb vdd 0 pulldown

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

.save v(vout) v(hold) v(vpump) v(run) v(runb) v(vdd) i(vvdd) i(vsense)
.save v(x1.pu) v(go) v(x1.lo) v(x1.bias) v(x1.tap) v(x1.k1) v(x1.k2)
.save @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 2n 22u
let hold_gap = v(hold) - v(vout)

* idle and release
let release_at = -1
meas tran release_at when hold_gap=0.5 fall=1 td=1u
meas tran vout_idle_max max v(vout) from=0 to=8u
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
if release_at > 0
  let release_us = 1e6 * (release_at - 1.001u)
  meas tran release_vpump find v(vpump) at=release_at
  echo "release_us = $&release_us"
  echo "release_vpump_v = $&release_vpump"
else
  echo "error: HOLD never released"
end

* regulation window
meas tran vout_run avg v(vout) from=14u to=18u
meas tran hold_run_max max hold_gap from=14u to=18u
meas tran hold_run_min min hold_gap from=14u to=18u
meas tran leak avg @m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] from=14u to=18u
meas tran idd_run avg i(vvdd) from=14u to=18u
meas tran ivout avg i(vsense) from=14u to=18u
let hold_run_v = max(abs(hold_run_max), abs(hold_run_min))
let leak_na = 1e9 * abs(leak)
let idd_ua = -1e6 * idd_run
let ivout_ua = 1e6 * abs(ivout)
echo "vout_run_v = $&vout_run"
echo "hold_run_v = $&hold_run_v"
echo "leak_na = $&leak_na"
echo "idd_ua = $&idd_ua"
echo "ivout_ua = $&ivout_ua"

* disable
let discharged_at = -1
let hold_up_at = -1
meas tran discharged_at when v(vout)=-0.5 rise=1 td=18u
meas tran hold_up_at when hold_gap=2 rise=1 td=18u
meas tran hold_disable_max max hold_gap from=18u to=22u
echo "hold_disable_max_v = $&hold_disable_max"
if hold_up_at > 0
  let hold_rise_ns = 1e9 * (hold_up_at - 18.001u)
  echo "hold_rise_ns = $&hold_rise_ns"
else
  echo "error: HOLD did not rise at disable"
end
if discharged_at > 0
  let discharge_us = 1e6 * (discharged_at - 18.001u)
  echo "discharge_us = $&discharge_us"
else
  echo "error: VOUT not discharged"
end

* device stress over the whole run
let gnd = 0 * v(vout)
let vout = v(vout)
let hold = v(hold)
let vdd = v(vdd)
let run = v(run)
let runb = v(runb)
let pu = v(x1.pu)
let go = v(go)
let lo = v(x1.lo)
let bias = v(x1.bias)
let tap = v(x1.tap)
let k1 = v(x1.k1)
let k2 = v(x1.k2)

* gate to source, drain and body of M1 to M15
let gate_max_v = 0
let failed = 0
foreach pair hold-gnd hold-vout go-pu go-vdd go-gnd gnd-hold gnd-pu gnd-vdd hold-k1 k1-k2 k2-vout k1-vout tap-lo tap-gnd gnd-lo gnd-bias go-lo run-lo run-vdd lo-go lo-vdd runb-go runb-gnd lo-gnd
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
foreach pair gnd-vout pu-vdd pu-gnd hold-pu hold-k1 k1-k2 k2-vout lo-gnd lo-bias bias-vdd lo-vdd go-vdd go-gnd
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

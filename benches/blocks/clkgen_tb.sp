* clkgen testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/lvlshift.spice
.include build/netlist/clkgen.spice
.include build/netlist/passdev.spice
.temp 27
.param vdd=3.3 vccd=1.8

* supplies, the clock generator on its own source for its current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vccd vccd 0 {vccd}
vpump vpump 0 1.9

* clock at vccd levels: runs, stops high at 2.045 us, runs again from
* 4.045 us, stops low at 4.595 us
vbase base 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
bclk clksrc 0 v = (time < 2.045u) ? v(base) : (time < 4.045u) ? {vccd} : (time < 4.595u) ? v(base) : 0
rclk clksrc clkin 50

* enable, asynchronous to the clock
ven ensrc 0 pwl(0 0 313.7n 0 314.7n {vccd} 1463.7n {vccd} 1464.7n 0 1720.6n 0 1721.6n {vccd}
+ 4348.1n {vccd} 4349.1n 0 4471.9n 0 4472.9n {vccd} 6800n {vccd} 6801n 0)
ren ensrc enin 50

xlsclk clkin clk clkb_ls vccd vdd 0 lvlshift
xlsen enin en enb_ls vccd vdd 0 lvlshift

* GO held high: the pump is released for the whole run
xdut clk en vddc nbias pa pb s1 s2 run runb miss vddc 0 clkgen

* bias from a pass device cell on a supply of its own, gated by RUN as in the pump
vpg pg 0 {vdd}
vref vref 0 1.2
xbias vdd vpump pg run runb miss run vref nbias 0 passdev
cmiss miss 0 20f

* second generator with EN high: clock stopped low for 0.9 us from 2.045 us,
* back at 2.945 us, stopped low for good at 4.545 us
bclk2 clksrc2 0 v = (time < 2.045u) ? v(base) : (time < 2.945u) ? 0 : (time < 4.545u) ? v(base) : 0
rclk2 clksrc2 clkin2 50
ven2 ensrc2 0 pwl(0 0 313.7n 0 314.7n {vccd})
ren2 ensrc2 enin2 50
xlsclk2 clkin2 clk2 clkb2_ls vccd vdd 0 lvlshift
xlsen2 enin2 en2 enb2_ls vccd vdd 0 lvlshift
xdut2 clk2 en2 vdd nbias2 pa2 pb2 s12 s22 run2 runb2 miss2 vdd 0 clkgen
xbias2 vdd vpump pg run2 runb2 miss2 run2 vref nbias2 0 passdev
cmiss2 miss2 0 20f
crun2 run2 0 40f
crunb2 runb2 0 50f

* each phase drives the first stage of three pump drivers plus wiring
.subckt drvin in vs gnd
xp out in vs vs sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
xn out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xla1 pa vpump 0 drvin
xla2 pa vpump 0 drvin
xla3 pa vpump 0 drvin
xlb1 pb vpump 0 drvin
xlb2 pb vpump 0 drvin
xlb3 pb vpump 0 drvin
xlc1 s1 vpump 0 drvin
xlc2 s1 vpump 0 drvin
xlc3 s1 vpump 0 drvin
xld1 s2 vpump 0 drvin
xld2 s2 vpump 0 drvin
xld3 s2 vpump 0 drvin
cwa pa 0 30f
cwb pb 0 30f
cwc s1 0 30f
cwd s2 0 30f

* gates of passdev, pulldown and divider plus wiring
crun run 0 40f
crunb runb 0 50f

.save v(vddc) v(vccd) v(clksrc) v(ensrc) v(pa) v(pb) v(s1) v(s2) v(run) v(runb) i(vddc)
.save v(miss) v(clksrc2) v(miss2) v(run2)

.control
set num_threads=1
tran 0.1n 9.6u

meas tran vdd_level avg v(vddc) from=100n to=200n
meas tran vccd_level avg v(vccd) from=100n to=200n
let h = vdd_level / 2
let hc = vccd_level / 2
let fail = 0
let steady = 1
let shortest = 1
let runt_loss = 0
let gap = 1
let margin = 1

* pa pulses
meas tran t0 when v(pa)=$&h rise=1 td=1u
meas tran t1 when v(pa)=$&h fall=1 td=$&t0
let normal = t1 - t0
if normal < steady
  let steady = normal
end
let k = 1
while k < 100
  let p = -1
  let q = -1
  meas tran p when v(pa)=$&h rise=$&k
  meas tran q when v(pa)=$&h fall=$&k
  if p < 0 | q < p
    break
  end
  let w = q - p
  if w < shortest
    let shortest = w
  end
  if normal - w > runt_loss
    let runt_loss = normal - w
  end
  let k = k + 1
end

* pb pulses
meas tran t0 when v(pb)=$&h rise=1 td=1u
meas tran t1 when v(pb)=$&h fall=1 td=$&t0
let normal = t1 - t0
if normal < steady
  let steady = normal
end
let k = 1
while k < 100
  let p = -1
  let q = -1
  meas tran p when v(pb)=$&h rise=$&k
  meas tran q when v(pb)=$&h fall=$&k
  if p < 0 | q < p
    break
  end
  let w = q - p
  if w < shortest
    let shortest = w
  end
  if normal - w > runt_loss
    let runt_loss = normal - w
  end
  let k = k + 1
end

let p_width = steady
let steady = 1

* s1 pulses
meas tran t0 when v(s1)=$&h rise=1 td=1u
meas tran t1 when v(s1)=$&h fall=1 td=$&t0
let normal = t1 - t0
if normal < steady
  let steady = normal
end
let k = 1
while k < 100
  let p = -1
  let q = -1
  meas tran p when v(s1)=$&h rise=$&k
  meas tran q when v(s1)=$&h fall=$&k
  if p < 0 | q < p
    break
  end
  let w = q - p
  if w < shortest
    let shortest = w
  end
  if normal - w > runt_loss
    let runt_loss = normal - w
  end
  let k = k + 1
end

* s2 pulses
meas tran t0 when v(s2)=$&h rise=1 td=1u
meas tran t1 when v(s2)=$&h fall=1 td=$&t0
let normal = t1 - t0
if normal < steady
  let steady = normal
end
let k = 1
while k < 100
  let p = -1
  let q = -1
  meas tran p when v(s2)=$&h rise=$&k
  meas tran q when v(s2)=$&h fall=$&k
  if p < 0 | q < p
    break
  end
  let w = q - p
  if w < shortest
    let shortest = w
  end
  if normal - w > runt_loss
    let runt_loss = normal - w
  end
  let k = k + 1
end

* pa falling to pb rising
let k = 1
while k < 100
  let f = -1
  let r = -1
  meas tran f when v(pa)=$&h fall=$&k
  if f < 0
    break
  end
  meas tran other find v(pb) at=$&f
  if other > h
    let gap = -1
    let fail = 1
  else
    meas tran r when v(pb)=$&h rise=1 td=$&f
    if r > 0 & r - f < gap
      let gap = r - f
    end
  end
  let k = k + 1
end

* pb falling to pa rising
let k = 1
while k < 100
  let f = -1
  let r = -1
  meas tran f when v(pb)=$&h fall=$&k
  if f < 0
    break
  end
  meas tran other find v(pa) at=$&f
  if other > h
    let gap = -1
    let fail = 1
  else
    meas tran r when v(pa)=$&h rise=1 td=$&f
    if r > 0 & r - f < gap
      let gap = r - f
    end
  end
  let k = k + 1
end

* s2 inside pa
let k = 1
while k < 100
  let a = -1
  let b = -1
  meas tran a when v(s2)=$&h rise=$&k
  meas tran b when v(s2)=$&h fall=$&k
  if a < 0 | b < a
    break
  end
  meas tran outer_a find v(pa) at=$&a
  meas tran outer_b find v(pa) at=$&b
  if outer_a < h | outer_b < h
    let margin = -1
    let fail = 1
    break
  end
  meas tran pr when v(pa)=$&h fall=1 td=$&b
  let back = a - 100n
  meas tran pl when v(pa)=$&h rise=1 td=$&back
  if a - pl < margin
    let margin = a - pl
  end
  if pr - b < margin
    let margin = pr - b
  end
  let k = k + 1
end

* s1 inside pb
let k = 1
while k < 100
  let a = -1
  let b = -1
  meas tran a when v(s1)=$&h rise=$&k
  meas tran b when v(s1)=$&h fall=$&k
  if a < 0 | b < a
    break
  end
  meas tran outer_a find v(pb) at=$&a
  meas tran outer_b find v(pb) at=$&b
  if outer_a < h | outer_b < h
    let margin = -1
    let fail = 1
    break
  end
  meas tran pr when v(pb)=$&h fall=1 td=$&b
  let back = a - 100n
  meas tran pl when v(pb)=$&h rise=1 td=$&back
  if a - pl < margin
    let margin = a - pl
  end
  if pr - b < margin
    let margin = pr - b
  end
  let k = k + 1
end

* clock stopped high, then low
meas tran last_high when v(clksrc)=$&hc rise=1 td=1.95u
meas tran stop_high when v(run)=$&h fall=1 td=$&last_high
meas tran last_low when v(clksrc)=$&hc fall=1 td=4.5u
meas tran stop_low when v(run)=$&h fall=1 td=$&last_low
meas tran back_high when v(run)=$&h rise=1 td=$&stop_high

* enable falling to run falling
meas tran en_fall_1 when v(ensrc)=$&hc fall=1 td=1u
meas tran run_fall_1 when v(run)=$&h fall=1 td=$&en_fall_1
meas tran en_fall_2 when v(ensrc)=$&hc fall=1 td=4.2u
meas tran run_fall_2 when v(run)=$&h fall=1 td=$&en_fall_2
let en_fall = run_fall_1 - en_fall_1
if run_fall_2 - en_fall_2 > en_fall
  let en_fall = run_fall_2 - en_fall_2
end

* phases while run is low
let busy = (v(run) lt h) * (((v(pa) gt h) + (v(pb) gt h) + (v(s1) gt h) + (v(s2) gt h)) gt 0)
meas tran busy_time integ busy from=10n to=9.6u

* supply current of the clock generator alone
meas tran idd_run avg i(vddc) from=1000n to=1400n
meas tran idd_idle avg i(vddc) from=9200n to=9600n

let gap_ns = 1e9 * gap
let margin_ns = 1e9 * margin
let s_width_ns = 1e9 * steady
let p_width_ns = 1e9 * p_width
let run_fall_high_us = 1e6 * (stop_high - last_high)
let run_fall_low_us = 1e6 * (stop_low - last_low)
let restart_us = 1e6 * (back_high - 4.045u)
let en_fall_ns = 1e9 * en_fall
let runt_ns = 1e9 * shortest
let runt_loss_ns = 1e9 * runt_loss
let idd_run_ua = -1e6 * idd_run
let idd_idle_ua = -1e6 * idd_idle

* missing-edge detector: stopped high, then stopped low for 0.9 us and for good
let gap_high = -1
let gap_back = -1
let gap_low = -1
let gap_low_back = -1
let first_back = -1
let first_back2 = -1
let last_low2 = -1
let gap_end2 = -1
let stop_low2 = -1
meas tran gap_high when v(miss)=$&h rise=1 td=$&last_high
meas tran first_back when v(clksrc)=$&hc fall=1 td=4.045u
meas tran gap_back when v(miss)=$&h fall=1 td=$&first_back
meas tran last_low1 when v(clksrc2)=$&hc fall=1 td=2.0u
meas tran gap_low when v(miss2)=$&h rise=1 td=$&last_low1
meas tran first_back2 when v(clksrc2)=$&hc rise=1 td=2.9u
meas tran gap_low_back when v(miss2)=$&h fall=1 td=$&first_back2
meas tran run2_gap min v(run2) from=2.0u to=3.5u
meas tran last_low2 when v(clksrc2)=$&hc fall=1 td=4.5u
meas tran gap_end2 when v(miss2)=$&h rise=1 td=$&last_low2
meas tran stop_low2 when v(run2)=$&h fall=1 td=$&last_low2
let gap_assert_ns = 1e9 * (gap_high - last_high)
if gap_low - last_low1 > gap_high - last_high
  let gap_assert_ns = 1e9 * (gap_low - last_low1)
end
if gap_end2 - last_low2 > gap_assert_ns / 1e9
  let gap_assert_ns = 1e9 * (gap_end2 - last_low2)
end
let gap_assert_min_ns = 1e9 * (gap_high - last_high)
if gap_low - last_low1 < gap_high - last_high
  let gap_assert_min_ns = 1e9 * (gap_low - last_low1)
end
let gap_release_ns = 1e9 * (gap_back - first_back)
if gap_low_back - first_back2 > gap_back - first_back
  let gap_release_ns = 1e9 * (gap_low_back - first_back2)
end
let run_in_gap_v = run2_gap
let run_fall_low2_us = 1e6 * (stop_low2 - last_low2)
if gap_high < 0 | gap_back < 0 | gap_low < 0 | gap_low_back < 0 | gap_end2 < 0 | stop_low2 < 0
  let fail = 1
end
if run2_gap < h
  let fail = 1
end
echo "gap_ns = $&gap_ns"
echo "margin_ns = $&margin_ns"
echo "p_width_ns = $&p_width_ns"
echo "s_width_ns = $&s_width_ns"
echo "run_fall_high_us = $&run_fall_high_us"
echo "run_fall_low_us = $&run_fall_low_us"
echo "restart_us = $&restart_us"
echo "en_fall_ns = $&en_fall_ns"
echo "runt_ns = $&runt_ns"
echo "runt_loss_ns = $&runt_loss_ns"
let busy_ns = 1e9 * busy_time
echo "busy_ns = $&busy_ns"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "gap_assert_ns = $&gap_assert_ns"
echo "gap_assert_min_ns = $&gap_assert_min_ns"
echo "gap_release_ns = $&gap_release_ns"
echo "run_in_gap_v = $&run_in_gap_v"
echo "run_fall_low2_us = $&run_fall_low2_us"
echo "fail = $&fail"
.endc
.end

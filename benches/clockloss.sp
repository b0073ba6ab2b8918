negpump clock loss: clock stopped 5 us with EN high, then back

* the wrapper made by `make clockloss` supplies the models, .temp and the
* parameters vdd, vccd, vref and iload
.include spice/pumpcore.spice
.include spice/negpump.spice
.include build/stress/saves.inc

* supplies and reference through source impedances
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd 10
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* 10 MHz clock held low from 16 to 21 us, EN high from 1 us
vclk clk_src 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
sclk clk_src clk_gate stop 0 clkstop
vstop stop 0 pwl(0 1 16u 1 16.001u 0 21u 0 21.001u 1)
.model clkstop sw vt=0.5 vh=0.1 ron=1 roff=1e9
rclk clk_gate clk 50
rclkoff clk 0 100k
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd})
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

* rail
crail vout 0 200p
iload 0 vout {iload}

.save v(vout) v(xdut.xloop.run) v(xdut.xloop.vpump) v(xdut.xloop.j)

.control
set num_threads=1
listing e > listing.txt
* the step is held to a tenth of the clock period, so that the idle and precharge
* intervals, where no clock edge forces a step, are resolved like the pump's own
* transfers; it was set while chasing a stop at the release that the pass device's
* precharge limit cured, hides no junction or node, and every figure is from runs with it
tran 1n 36u 0 10n
write stress.raw
let vbefore = 1
let vlost = 1
let vafter = 1
let runlow = -1
meas tran vbefore avg v(vout) from=15u to=16u
meas tran vlost max v(vout) from=16u to=21u
meas tran vafter min v(vout) from=21u to=36u
meas tran runlow when v(xdut.xloop.run)=1.5 fall=1 from=16u
let run_fall_us = (runlow - 16e-6) * 1e6
if runlow > 16e-6 & vbefore < 0 & vafter < 0
  echo "vout_before_v = $&vbefore"
  echo "vout_lost_max_v = $&vlost"
  echo "vout_after_min_v = $&vafter"
  echo "run_fall_us = $&run_fall_us"
else
  echo "clockloss: a measure failed, no figure printed"
end
.endc
.end

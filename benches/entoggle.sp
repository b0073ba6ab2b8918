negpump with EN toggled every 20 us at 3.6 V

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

* 10 MHz clock; EN high 1 to 21 us and 41 to 61 us
vclk clk_src 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd} 21u {vccd} 21.001u 0 41u 0 41.001u {vccd} 61u {vccd} 61.001u 0)
ren en_src en 50

xdut vdd vccd 0 clk en vref vout negpump

crail vout 0 200p
iload 0 vout {iload}

.save v(vout)

.control
set num_threads=1
listing e > listing.txt
* the step is held to a tenth of the clock period, so that the idle and precharge
* intervals, where no clock edge forces a step, are resolved like the pump's own
* transfers; it was set while chasing a stop at the release that the pass device's
* precharge limit cured, hides no junction or node, and every figure is from runs with it
tran 1n 64u 0 10n
write stress.raw

let first = 1
let second = 1
let highest = -9
let lowest = 9
meas tran first avg v(vout) from=20u to=21u
meas tran second avg v(vout) from=60u to=61u
meas tran highest max v(vout) from=0 to=64u
meas tran lowest min v(vout) from=0 to=64u
echo "vout_first_v = $&first"
echo "vout_second_v = $&second"
echo "vout_max_v = $&highest"
echo "vout_min_v = $&lowest"
.endc
.end

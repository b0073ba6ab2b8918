negpump loop gain by tone injection in series with FB

.include spice/pumpcore.spice
.include spice/negpump.spice

* supplies and reference through source impedances
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd 10
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* 10 MHz clock and enable at VCCD levels, 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vccd} 20n 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vccd})
ren en_src en 50

xdut vdd vccd 0 clk en vref vout vsense negpump_split

* tones on a 50 kHz grid in series between the rail and the divider's foot,
* where the source (the rail, 8 kOhm at 100 kHz) is far below the load (the
* divider, 3 MOhm), so one injection reads the loop gain; window 18 to 38 us.
* The low tones are larger because the output's settling leaks into them.
vt1 vsense t1 sin(0 40m 50k)
vt2 t1 t2 sin(0 30m 100k)
vt3 t2 t3 sin(0 20m 150k)
vt4 t3 t4 sin(0 15m 200k)
vt5 t4 t5 sin(0 15m 300k)
vt6 t5 vout sin(0 15m 500k)

* rail
crail vout 0 200p
iload 0 vout {iload}

.save v(vsense) v(vout)

.control
set num_threads=1
* the step is held to a tenth of the clock period, so that the idle and precharge
* intervals, where no clock edge forces a step, are resolved like the pump's own
* transfers; it was set while chasing a stop at the release that the pass device's
* precharge limit cured, hides no junction or node, and every figure is from runs with it
tran 1n 38u 0 10n
write loop.raw v(vsense) v(vout)
.endc
.end

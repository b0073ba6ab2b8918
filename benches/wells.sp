negpump pump core at a held VPUMP: p-well forward bias against pump current

* the wrapper made by `make wells` supplies the models, .temp, the leaf
* netlists and the parameters vdd and iload; the output starts from .ic near
* its level for that load (about -5.49 V + 5.4 kOhm x iload, from the same
* bench), and only 3 to 5 us, three microseconds after the start, is written
.include spice/pumpcore.spice

* VPUMP held at its regulated level through 1 Ohm
vvpump vpump_src 0 1.85
rvpump vpump_src vpump 1
cvpump vpump 0 200p

* phases at VDD, 10 MHz, 1 ns edges; S1 and S2 inside PB and PA high
vpa pa 0 pulse(0 {vdd} 2n 1n 1n 42n 100n)
vpb pb 0 pulse(0 {vdd} 52n 1n 1n 42n 100n)
vs1 s1 0 pulse(0 {vdd} 57n 1n 1n 33n 100n)
vs2 s2 0 pulse(0 {vdd} 7n 1n 1n 33n 100n)

* tie switches held off by HOLD at VOUT
xdut pa pb s1 s2 vpump vout vout 0 pumpcore

* rail and a steady load
cout vout 0 300p
iload 0 vout {iload}

.param vstart={-5.49 + 5.4e3 * iload}
.ic v(vout)={vstart} v(xdut.n1)={vstart / 3} v(xdut.n2)={2 * vstart / 3}
.save all

.control
set num_threads=1
listing e > listing.txt
tran 100p 5u 3u
meas tran vout_v avg v(vout) from=3u to=5u
write stress.raw
.endc
.end

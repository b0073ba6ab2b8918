pump core alone: held VPUMP, ideal four-phase drive, 50 uA load

* VPUMP at its regulated level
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

* rail and load
cout vout 0 300p
iload 0 vout 50u

.ic v(vout)=-5.3 v(xdut.n1)=-1.78 v(xdut.n2)=-3.55

.control
set num_threads=1
tran 100p 4u
meas tran vout_v avg v(vout) from=3u to=4u
meas tran vout_start avg v(vout) from=1u to=2u
meas tran ipump avg i(vvpump) from=3u to=4u
let drift_mv = 1000 * (vout_v - vout_start)
let ipump_ua = -1e6 * ipump
echo "# vout drift from 1-2 us to 3-4 us: $&drift_mv mV; VPUMP current $&ipump_ua uA"
.endc
.end

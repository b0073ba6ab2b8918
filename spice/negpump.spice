* negpump top level

.subckt negpump VDD VCCD GND CLK EN VREF VOUT
xloop VDD VCCD GND CLK EN VREF VOUT VOUT negpump_split
.ends negpump

* the same circuit with the divider's foot brought out as VSENSE, so that a bench
* can break the loop between the rail and the divider
.subckt negpump_split VDD VCCD GND CLK EN VREF VOUT VSENSE

* input level shifters
xlsclk CLK clkh clkhb VCCD VDD GND lvlshift
xlsen EN enh enhb VCCD VDD GND lvlshift

* four-phase clock, enable and clock-loss gating
xclk clkh enh go nbias pa pb s1 s2 run runb gap VDD GND clkgen

* pump core
xcore pa pb s1 s2 vpump hold VOUT GND pumpcore

* regulation
xpass VDD vpump pg run runb gap go VREF nbias GND passdev
xamp ss fb pg VDD GND run runb erroramp
xdiv VREF fb ss VSENSE run runb GND divider
xpd VOUT hold go vpump run runb VREF VDD GND pulldown

* output capacitor, 84 x 1.8 pF, bottom plate on GND: 150 pF holds a 0.9 us clock gap
* at 50 uA to about 130 mV of drift
xcout VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=84 m=84

.ends negpump_split

negpump device list for the stress figures of the tran bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/stress/cells.spice
.include spice/pumpcore.spice
.include spice/negpump.spice

vvdd vdd 0 3.3
vvccd vccd 0 1.8
vvref vref 0 1.2
xdut vdd vccd 0 clk en vref vout negpump

.control
listing e > build/stress/listing.txt
quit
.endc
.end

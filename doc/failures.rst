Design failures
===============

Failures met while building negpump, with their cause and fix.

Diodes missed by the stress measurement
---------------------------------------

The stress script recognised the p-well and deep n-well diodes by instance name. The kit's diode symbol names the model, not the instance, so such diodes were not counted. The script now matches on the model name as well.

First whole-circuit transient stops at 2.84 us
----------------------------------------------

The first tran run of the whole circuit, at tt and 50 uA, aborted at 2.84 us with a timestep too small at the clock phase node PB, after costing 21 to 30 s of CPU per simulated microsecond. Two causes were found, described in the next two entries: the kit's p-well diode model at true well areas, and flying nodes above their inputs while VPUMP was too low for the switches to conduct.

p-well diodes stall the solver
------------------------------

A single stage with its driver ran 0.5 us in 253 s with 82,000 time points, and the whole core stopped with a timestep too small. The kit's p-well to deep n-well diode divides its series resistance (900e-12) by the instance area, so at the drawn areas of 100 to 2,500 um2 it adds an internal node tied by about 1e11 S. Its rounding error puts tens of uA of false current on nodes near -5 V and forces femtosecond steps. Every pw2dn instance is now drawn with area 0.01 um2 and its true perimeter, which keeps it as a junction voltage probe with a negligible capacitance. The same stage then ran 0.5 us in 1.0 s with 1,657 time points.

Pump clocked while its nodes were held
--------------------------------------

With the idle ties added, the first run of the whole circuit stopped at 2.45 us with a timestep too small at a stage-2 p-well. RUN had started the clock while VPUMP was still at 1.1 V and the pulldown still held the stage nodes, so the bottom plates swung against the ties and lifted the flying nodes and their wells 0.27 to 0.55 V above GND. The phases are now gated by GO, the pulldown's release signal, so the bottom plates first move when VPUMP is above about 1.5 V and the ties have let go.

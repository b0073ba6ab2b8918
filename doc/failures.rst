Design failures
===============

Failures met while building negpump, with their cause and fix.

Diodes missed by the stress measurement
---------------------------------------

The stress script recognised the p-well and deep n-well diodes by instance name. The kit's diode symbol names the model, not the instance, so such diodes were not counted. The script now matches on the model name as well.

First whole-circuit transient stops at 2.84 us
----------------------------------------------

The first tran run of the whole circuit, at tt and 50 uA, aborted at 2.84 us. ngspice reported a timestep too small at the clock phase node PB. The cause has not been found yet. It is open, and the tran rows stay pending.

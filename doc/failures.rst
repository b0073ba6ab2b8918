Design failures
===============

Failures met while building negpump, with their cause and fix.

Diodes missed by the stress measurement
---------------------------------------

The stress script recognised the p-well and deep n-well diodes by instance name. The kit's diode symbol names the model, not the instance, so such diodes were not counted. The script now matches on the model name as well.

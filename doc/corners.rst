Corners
=======

The specification's rows are judged at tt (3.3 V, 27 C), ss_cold (ss, 2.5 V, -40 C, low resistors and MIM) and ff_hot (ff, 3.6 V, 125 C, high resistors and MIM) by the whole signoff run. The runs below go beyond those three and are too long for CI. Each is a make target, and every figure here is from the schematic.

Extra corners
-------------

``make corners`` runs the tran bench at 50 uA at four more corners of signoff/corners.toml, one after the other (about 5 minutes each on one thread).

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT (V)
     - Error (mV)
     - Ripple (mV)
     - Start-up (us)
     - Efficiency (%)
     - gate_v / drain_v / dnw_v (V)
     - forward_v (V)
   * - slow_hot: ss, 2.5 V, 125 C
     - -5.249
     - 249
     - 49.6
     - 17.5
     - 38.9
     - 5.49 / 7.93 / 5.51
     - 0.55
   * - fast_cold: ff, 3.6 V, -40 C
     - -5.016
     - 16
     - 9.5
     - 11.0
     - 20.8
     - 5.12 / 8.69 / 5.14
     - 0.84
   * - ss, 2.5 V, 27 C, high resistors and MIM
     - -5.165
     - 165
     - 15.6
     - 14.9
     - 33.7
     - 5.27 / 7.72 / 5.31
     - 0.72
   * - ff, 3.6 V, 27 C, low resistors and MIM
     - -4.997
     - 3
     - 9.8
     - 11.9
     - 20.3
     - 5.21 / 8.74 / 5.20
     - 0.73

At 3.6 V every figure but the junction forward bias is met. At 2.5 V the output is still settling in the window (20.5 to 21.5 us): the start-up overshoots by 4 to 5 %, because the amplifier slews its output from VDD at about 0.14 V/us and the loop's integrator winds up while the pump slews, and the overshoot then decays at about 30 mV/us. The error and ripple read at slow_hot (249 mV and 49.6 mV) and at the high-resistor corner (165 mV) are that tail. The ratings hold everywhere, with gate_v 5.49 V at slow_hot closest to its 5.5 V limit.

One attempt to speed the start-up, four times the amplifier's tail current (slew 0.5 V/us), made VPUMP rise at 5 V/us before the release, and every run stopped with a timestep too small at a driver's first inverter while the bottom plates charged. It was taken back (see the design failures log).

EN toggled every 20 us
----------------------

``make entoggle`` runs tt at 3.6 V and 50 uA with EN high from 1 to 21 us and from 41 to 61 us (64 us in all). The output averages -5.034 V over the last microsecond of both enabled stretches, so the second start ends where the first did. VOUT stays between -5.066 V and +10.6 mV over the whole run, and the device figures are gate_v 5.16 V, drain_v 8.72 V, dnw_v 5.18 V and forward_v 0.72 V, the last from the drivers' restore devices as in the tran bench.

Clock loss
----------

``make clockloss`` stops the clock for 5 us with EN high at tt, 3.6 V, no load, at -40 and 125 C. Its last results are in the README; it has not been rerun since the soft start and the release level changed.

Loop phase margin
-----------------

The loop bench injects six tones on a 50 kHz grid between the rail and the divider's foot. In the whole signoff run:

.. list-table::
   :header-rows: 1

   * - Point
     - Crossover (kHz)
     - Phase margin (deg)
   * - tt, no load
     - 89.6
     - 90.3
   * - tt, 50 uA
     - 148.4
     - 97.0
   * - ss_cold, no load
     - below 50
     - not measured: the loop gain at 50 kHz, the lowest tone, is 0.99
   * - ss_cold, 50 uA
     - 122.2
     - 70.3
   * - ff_hot, no load
     - 102.6
     - 114.2
   * - ff_hot, 50 uA
     - 133.5
     - 107.6

The bench's window of 20 us cannot resolve a tone below 50 kHz, and the output's settling leaks into the 50 kHz tone, which is why the low tones are the largest (40 mV). With a behavioural pump the loop block bench gives 75 to 82 deg with the crossover at 88 to 149 kHz over the three corners.

Mismatch
--------

The offset bench (40 samples at tt, amplifier, divider and pass device at DC) gives 30.9 mV at worst (sample 17) in the signoff run, against the plan's 50 mV budget and the specification's 150 mV.

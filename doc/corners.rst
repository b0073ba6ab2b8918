Corners
=======

The specification's rows are judged at tt (3.3 V, 27 C), ss_cold (ss, 2.5 V, -40 C, low resistors and MIM) and ff_hot (ff, 3.6 V, 125 C, high resistors and MIM) by the whole signoff run. The runs below go beyond those three and are too long for CI. Each is a make target, and every figure here is from the schematic.

Extra corners
-------------

``make corners`` runs the tran bench at 50 uA at four more corners of signoff/corners.toml, one after the other (about 5 to 9 minutes each on one thread).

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
     - -5.018
     - 18
     - 17.1
     - 16.7
     - 32.6
     - 5.48 / 7.90 / 5.47
     - 0.53
   * - fast_cold: ff, 3.6 V, -40 C
     - -4.996
     - 4
     - 5.3
     - 10.0
     - 20.8
     - 5.09 / 8.65 / 5.10
     - 0.84
   * - ss, 2.5 V, 27 C, high resistors and MIM
     - -5.028
     - 28
     - 13.6
     - 15.0
     - 33.1
     - 5.26 / 7.71 / 5.29
     - 0.72
   * - ff, 3.6 V, 27 C, low resistors and MIM
     - stopped
     -
     -
     -
     -
     -
     -

Every figure but the junction forward bias is met at the three corners that ran. slow_hot comes closest to a rating, with 5.48 V of gate voltage against 5.5 V on a stage-1 idle tie during the start-up overshoot. The run at ff with low resistors and MIM stops at 2.78 us, at the release of the pump, with a timestep too small at a driver's first inverter while a stage-1 flying node sits at +1.25 V (listed). Before the amplifier's split-tail network was removed (see the design failures log), the same runs read 249 mV of error and 49.6 mV of ripple at slow_hot, the settling tail of the start-up overshoot, and ff with low passives ran to the end.

These runs are from the commit that removed the network and halved the amplifier's output stage, the circuit of the signoff run in the README.

EN toggled every 20 us
----------------------

``make entoggle`` runs tt at 3.6 V and 50 uA with EN high from 1 to 21 us and from 41 to 61 us (64 us in all). The output averages -4.999 V over the last microsecond of both enabled stretches, so the second start ends where the first did. VOUT stays between -5.001 V and +10.6 mV over the whole run, and the device figures are gate_v 5.10 V, drain_v 8.65 V, dnw_v 5.11 V and forward_v 0.72 V, the last from the drivers' restore devices as in the tran bench.

Clock loss
----------

``make clockloss`` stops the clock for 5 us with EN high at tt, 3.6 V, no load, at -40 and 125 C, and lets it return at 21 us.

.. list-table::
   :header-rows: 1

   * - Temperature
     - VOUT before (V)
     - RUN falls after (us)
     - VOUT while lost, highest (mV)
     - VOUT after the return, lowest (V)
     - gate_v / drain_v / dnw_v (V)
     - forward_v (V)
   * - -40 C
     - -4.992
     - 1.30
     - 0.5
     - -4.995
     - 5.44 / 8.66 / 5.29
     - 0.85
   * - 125 C
     - -5.008
     - 1.71
     - 1.3
     - -5.011
     - 5.40 / 8.67 / 5.28
     - 0.56

The return is a full start-up from J at GND, so the output comes back without overshoot. The largest gate voltage, 5.44 V against the 5.5 V rating, is on a stage-1 idle tie in the disable that follows the lost clock. The forward bias is the same as in the tran bench.

Loop phase margin
-----------------

The loop bench injects six tones from 50 to 500 kHz between the rail and the divider's foot. In the whole signoff run:

.. list-table::
   :header-rows: 1

   * - Point
     - Crossover (kHz)
     - Phase margin (deg)
   * - tt, no load
     - 281.8
     - 90.1
   * - tt, 50 uA
     - 460.3
     - 85.1
   * - ss_cold, no load
     - 223.8
     - 80.9
   * - ss_cold, 50 uA
     - 276.2
     - 79.7
   * - ff_hot, no load
     - 268.8
     - 96.9
   * - ff_hot, 50 uA
     - 483.7
     - 83.6

With the split-tail network gone the crossover moved up from 90 to 150 kHz to 220 to 480 kHz, so at 50 uA it sits just below the highest tone (the loop gain there is 0.95 to 0.99); the tone grid still brackets it at every point.

Mismatch
--------

The offset bench (40 samples at tt, amplifier, divider and pass device at DC) gives 29.0 mV at worst (sample 17) in the signoff run, against the plan's 50 mV budget and the specification's 150 mV. Without mismatch the trip point sits 5.1 mV (tt) to 7.1 mV (ff_hot) from -5.0 V, since the halved output stage no longer matches the mirror's current density.

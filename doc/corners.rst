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
     - Most negative VOUT (V)
     - Efficiency (%)
     - gate_v / drain_v / dnw_v (V)
     - forward_v (V)
   * - slow_hot: ss, 2.5 V, 125 C
     - -5.024
     - 24
     - 12.3
     - 12.2
     - -5.060
     - 32.6
     - 5.25 / 7.56 / 5.22
     - 0.56
   * - fast_cold: ff, 3.6 V, -40 C
     - -4.991
     - 9
     - 4.8
     - 9.1
     - -4.994
     - 21.0
     - 5.08 / 8.60 / 5.10
     - 0.89
   * - ss, 2.5 V, 27 C, high resistors and MIM
     - -5.008
     - 8
     - 6.1
     - 15.5
     - -5.011
     - 31.8
     - 5.10 / 7.51 / 5.15
     - 0.72
   * - ff, 3.6 V, 27 C, low resistors and MIM
     - not finished
     -
     -
     -
     -
     -
     -
     -

Every figure but the junction forward bias is met at the three corners that finished, and no start-up passes -5.15 V. The slowest start-up is the one with high resistors and MIM at 2.5 V, where the soft-start ramp is slowest. The run at ff with low resistors and MIM had not finished after 15 minutes and was stopped by its time-out, with the machine shared with a whole signoff run; on the previous circuit it stopped at the release with a timestep too small (listed).

These runs are from the circuit of the signoff run in the README.

EN toggled every 20 us
----------------------

``make entoggle`` runs tt at 3.6 V and 50 uA with EN high from 1 to 21 us and from 41 to 61 us (64 us in all). The output averages -4.999 V over the last microsecond of both enabled stretches, so the second start ends where the first did. VOUT stays between -5.001 V and +10.6 mV over the whole run, and the device figures are gate_v 5.10 V, drain_v 8.65 V, dnw_v 5.11 V and forward_v 0.72 V, the last from the drivers' restore devices as in the tran bench. These figures are from the previous circuit (Miller amplifier referred to GND, RC soft start); the run was not repeated on this one.

Clock loss
----------

``make clockloss`` stops the clock for 5 us with EN high at tt, 3.6 V, no load, at -40 and 125 C, and lets it return at 21 us. RUN falls 2.0 us after the last edge, so the clock returns 3 us after RUN fell, sooner than the 10 us of low time that a restart needs, and the return overshoots to -5.144 V at -40 C and -5.222 V at 125 C. Both runs now finish. As RUN falls, the floating source node of an NMOS in the clock generator's PB pull-down (kb2) is kicked above VDD, and that NMOS sees 6.69 V (-40 C) and 6.13 V (125 C) of gate voltage. Both are listed. A gap shorter than the timer (0.9 us) is covered by the clock-gap row of the signoff run at every corner: 122 to 141 mV, gate voltage at most 5.26 V.

Loop phase margin
-----------------

The loop bench injects six tones from 50 to 500 kHz between the rail and the divider's foot. In the whole signoff run:

.. list-table::
   :header-rows: 1

   * - Point
     - Crossover (kHz)
     - Phase margin (deg)
   * - tt, no load
     - 227.1
     - 80.85
   * - tt, 50 uA
     - 287.1
     - 77.20
   * - ss_cold, no load
     - 194.0
     - 71.84
   * - ss_cold, 50 uA
     - 230.7
     - 69.95
   * - ff_hot, no load
     - 222.0
     - 88.65
   * - ff_hot, 50 uA
     - 291.2
     - 82.33

The folded amplifier and the 150 pF on chip moved the crossover down from 220 to 480 kHz to 190 to 290 kHz, well inside the tone grid.

Mismatch
--------

The offset bench (40 samples at tt, amplifier, divider and pass device at DC) gives 28.5 mV at worst (sample 25) in the signoff run, against the plan's 50 mV budget and the specification's 150 mV. The folded amplifier's input pair is 10/10 (100 um2 a device). Without mismatch the trip point sits 2.4 mV (ss_cold) to 3.4 mV (ff_hot) from -5.0 V.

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

A single stage with its driver ran 0.5 us in 253 s with 82,000 time points, and the whole core stopped with a timestep too small. The kit's p-well to deep n-well diode divides its series resistance (900e-12) by the instance area, so at the drawn areas of 100 to 2,500 um2 it adds an internal node tied by about 1e11 S. Its rounding error puts tens of uA of false current on nodes near -5 V and forces femtosecond steps. Every pw2dn instance is now drawn with area 0.01 um2 and its true perimeter, which keeps it as a junction voltage probe with a negligible capacitance and forward current. The same stage then ran 0.5 us in 1.0 s with 1,657 time points. The stage carries the lost well capacitance as an estimated 50 fF on each switch well; the drivers' and the pulldown's wells, which sit at a stage output, carry none yet.

Pump clocked while its nodes were held
--------------------------------------

With the idle ties added, the first run of the whole circuit stopped at 2.45 us with a timestep too small at a stage-2 p-well. RUN had started the clock while VPUMP was still at 1.1 V and the pulldown still held the stage nodes, so the bottom plates swung against the ties and lifted the flying nodes and their wells 0.27 to 0.55 V above GND. The phase cores are now gated by GO, the pulldown's release signal, and until GO both bottom plates of every stage follow VPUMP up while the ties hold the top plates at GND, so every flying capacitor is precharged and the first edges after the release are falling ones.

The next run stopped at 5.53 us at a stage-1 input-side well, which an edge of its flying node had kicked 0.27 V above GND through the drain junction: with the diode areas reduced, nothing held the well. The estimated well capacitance and select devices of 2/0.5 instead of 1/0.5 fixed that stop.

Forward-biased p-wells, eight attempts
--------------------------------------

The row junctions_reversed (forward bias at most 0.2 V) is missed at every point of the whole signoff run, by 0.54 to 0.84 V. Eight changes were tried, each measured with tran at tt and 50 uA.

1. Select pairs of 2/0.5 on every switch well and an estimated 50 fF of well capacitance: 0.72 V. In regulation the input-side wells lagged their node on each 1 V/ns bottom-plate edge by 0.51 V, because a select NMOS only conducts once the edge has passed a threshold.
2. Input-side selects of 8/0.5 and a 100 fF MIM from each input-side well to its flying node, so that the well rides the edge: 0.71 V overall, 0.09 V in regulation (0.53 V without the MIM in the single-stage bench, 0.10 V with it). The rest sits at the release of the pump and in the disable, on the drivers' gate restore devices, whose gate node is left below the stage output.
3. NMOS ties from every switch gate to its stage output, gated by HOLD: 0.26 V in the disable, still 0.71 V at the release, and gate_v rose to 6.7 V, because in the stage-1 driver HOLD sits at VOUT while the input-switch gate reaches +1.9 V. This was taken back.

The open cause is the switch-gate nodes of the drivers, which float between restore pulses and fall behind the stage output when it moves fast, at the release and in the disable. A fix must give them a defined level in those two moments with a gate drive referred to each stage, not to VOUT.

4. A hold level for each stage: in every driver a PMOS from the pulldown's pull-up node, a clamp of three diode NMOS to the stage output and a resistor string to it, so that the level sits at the stage output while the pump runs and at most three thresholds above it otherwise, gating four ties on the switch gates and the stage's own ties. Tried with netlist edits and tran at tt, 3.3 V, 50 uA. With the gate ties to GND the disable still reached 0.53 V: a tie that lifts an output-side gate turns its switch on, the stage output jumps to its flying node, and the input-side gates, restored to that output, fall behind it. With the ties to the stage output, -40 C gave 0.86 V (the release, where the hold level of stage 2 trails its falling output) and 0.66 V in the disable (the stage-3 hold level rises later than the pulldown's own, so VOUT moves first), and 27 C stopped before the release with a timestep too small at a driver's first inverter, the same stop as in the driver bench at a low VPUMP. The pulldown's single pull-up could not feed four clamps (it sagged to 1.4 V). Not taken into the design.
5. A release in which only one half falls first: the clock generator's phases run from RUN alone, and each half's bottom-plate phase is released by a latch set while GO and that half's own phase are high, so the first fall of each half is its normal one, half a period apart. The clock generator's bench showed no double fall at six release moments (two inside the gaps), and tran at tt, 3.3 V, 50 uA started in 9.8 us, but the release still forward-biased by 0.72 V. The first fall from the precharged state takes a flying node from 0.28 V to -1.30 V while IN and OUT still sit near 0 V; the output switches, whose gates rest near 0 V, conduct like diodes and drag n1 and n2 down by 1 V within a nanosecond; the input-side well of the half that did not fall and the output-side well of the half that did lag by a threshold (0.70 V); and the gate-restore pairs, with both gates near 0 V, hold no reference until the first switch phase. Not taken into the design, since it moved no row.

6. Switch gates refreshed through the disable: the clock generator's phase cores kept running while RUN is low, so that the switch phases went on toggling after the bottom-plate phases had stopped and the restore pairs restored every switch gate to its stage output each half period, with the pulldown's NMOS drawn 4/1 instead of 20/1 so that VOUT rose at about 2 V/us instead of 18 V/us. Tried with netlist edits and tran at tt, 3.6 V, 50 uA, 27 C, run to 26 us. Regulation did not change (-4.999 V, 4.8 mV of ripple, 20.8 %), but the disable still reached 0.74 V, for two reasons. The bottom plates, stopped high, lift each flying node by VPUMP, and the next switch phase passes that to the stage output, which then rises by up to 1 V within one half period, so a gate that ends its high phase comes down below the moved output. The switch phases also draw about 0.3 mA from VPUMP, which with the pass device off fell from 1.45 to 0.65 V within 0.7 us, below the level at which the restore pairs conduct, while VOUT was still at -0.5 V. A first form, with the phase cores running before the release as well, turned the switches on while the precharge raised the bottom plates and stopped at 1.74 us with a timestep too small at a driver's first inverter, with n1 at +0.25 V. Not taken into the design.

7. The disable as the plan describes it, with the bottom plates stopped low: the bottom-plate phases forced low by the clock generator's sampled-enable latches, the switch phases running on through the discharge, the pass device held on through a weak pull-down on its gate so that its own clamp kept VPUMP at 2.35 to 2.44 V, the pulldown's NMOS at 4/1, and a timer of about 3.9 us that then ends the discharge. Tried with netlist edits and schematics, tran at tt, 3.6 V, 50 uA, 27 C, run to 28 us. Start-up, regulation and efficiency did not change, but the disable reached 0.75 V (0.87 V at -40 C) and gate_v rose to 7.6 V. The last fall of the bottom plates and one switch phase take n1 and n2 down by 0.6 to 0.8 V, the stage ties then lift them by about 0.6 V within one half period, and the switch gates lag that step by 0.75 V. VOUT still rose at about 7 V/us, above the 2.5 V/us that a refresh every 50 ns can follow. The gate stress comes from the higher VPUMP. Not taken into the design.
8. Output-side wells coupled through 0.5 to 1 pF to a driver node that falls with its bottom plate and rises slowly, with a HOLD-gated tie for the precharge and a tie gated by the input-switch gate that holds the well at the output during the slow rise. Tried with netlist edits and tran at tt, 3.6 V, 50 uA, 27 C. The output-side wells improved from 0.41 to 0.13 V between 4.5 and 10 us, but the row stayed at 0.72 V, on the input-side wells of stage 2 against n1. On every start-up edge n1 and n2, which carry almost no capacitance of their own, are dragged about 1 V within 1 to 2 ns by the previous stage's output switch, which conducts like a diode before its gate is restored, and no coupling timed to the bottom plates follows that. The couplers cost 2.6 to 3 points of efficiency (17.8 % at tt with 1 pF), and three of the four variants stopped with a timestep too small at a driver's first inverter. Not taken into the design.

The forward bias has three separate moments, each near 0.4 to 0.8 V: the release, the first transfers near 5 us, and the disable; the row stays listed with its best figure.

Start-up transfers against the well selects
-------------------------------------------

``make wells`` holds VPUMP at 1.85 V and loads the pump core with a steady current at tt and 27 C. The largest forward bias, on stage 3's output-side wells, grows with the pump current.

.. list-table::
   :header-rows: 1

   * - Pump current (uA)
     - VOUT (V)
     - Forward bias (V)
   * - 50
     - -5.223
     - 0.097
   * - 100
     - -4.943
     - 0.131
   * - 150
     - -4.690
     - 0.199
   * - 200
     - -4.444
     - 0.262
   * - 300
     - -3.913
     - 0.389

Each fall of a bottom plate takes its flying node below the stage output by the stage's deficit, which is VPUMP less the stage's drop from input to output. The output-side well stays at the output until that dip passes the threshold of its select device. In steady state the deficit is the pump current times 1/(2fC) of one stage (1.67 kOhm at 10 MHz and 30 pF), so the row needs the pump current below about 150 uA at every moment. With the 5.2 kOhm output resistance of the three stages that means three times VPUMP less the magnitude of VOUT must stay below about 0.8 V.

At the release VOUT is at 0 V while the drivers, which run from VPUMP, need about 1.5 V to switch (the release comes at 1.5 to 1.8 V and the driver bench stops at 1.2 V). The first transfers therefore dip by 1.5 to 1.8 V, and the pump draws close to 1 mA until VOUT passes about -4 V. The dip is set by the node voltages, so neither a slower soft start nor skipped clock cycles reduce it. Three ways out were considered:

- A bottom-plate amplitude that starts near 0.3 V (not tried) and follows a third of the output's magnitude. The switch-gate drive would then need a supply of its own, which the specification's technique (gate drive near the pump supply from one pass device) does not have. Within 150 uA only 100 uA is left to charge the 200 pF rail at 50 uA of load, so the ramp alone takes 10 us of the 20 us start-up.
- Wells tied to the flying node before the edge (not tried, for the reason below), as the negpump architecture (section Blocks, stage) plans. Before the fall the flying node sits VPUMP above the output, so a well tied to it then forward-biases the output-side junction by VPUMP, and a well tied after the edge lags for the dead time as it does now.
- Each output-side well coupled to a signal that falls with its bottom plate, at a ratio near 0.9. That takes about 0.5 pF a well charged every cycle, about 0.1 mW for the six wells or 8 % of the input power at 50 uA, which would take the efficiency at ff_hot from 20.2 % to about 18.7 %, below its 20 % row, unless the coupling runs only during start-up. Attempt 8 tried it: the output-side wells came within 0.13 V after 4.5 us, but the input-side wells, dragged by n1 and n2, kept the row at 0.72 V.

Driver bench stops at VPUMP 1.2 V
---------------------------------

The driver bench at a held VPUMP of 1.2 V stops at 4.6 ns with a timestep too small at pa_n, the output of the first inverter, at the first PA edge; the same bench at 1.9 V runs. The input phases are at VDD levels into inverters on VPUMP, so the PMOS gate sits 2.1 V above its source. In the whole circuit the phases start only once the pulldown's GO is up, at VPUMP of about 1.45 V at 27 C but about 1.2 V at 125 C, and every tran run of the signoff run, 125 C included, completed. The cause in the device model is not found, and the low-VPUMP figures are listed as open.

Loop gain by tones reads no margin
----------------------------------

The loop bench's tone magnitudes are not monotonic (at tt and 50 uA: 3.19 at 100 kHz, 0.14 at 150 kHz, 0.76 at 250 kHz), so the phase margin it prints (-14 to -44 deg) is not a margin, and both ss_cold runs stop with a timestep too small at stage 3's output-switch well at 4.6 us. The same transient without tones regulates with 9 mV of ripple at tt. The window (15 to 35 us) may start before the soft start has settled, and six 3 mV tones may be too large for the pump's small-signal range; neither has been checked. The row is listed as not measured.

Output error at 2.5 V
---------------------

At 2.5 V the output settles 0.19 to 0.25 V below -5.0 V at tt, with 28 to 50 mV of ripple, while at 3.3 and 3.6 V it is within 84 mV. In the regulation window of the tt runs with no load, FB sits at -45 mV with PG at 1.40 V (mid-range) at 2.5 V, and at -15 mV with PG at 2.51 V at 3.6 V. The amplifier therefore leaves a systematic input error of 15 mV (79 mV at the output through the divider) even at 3.6 V, and three times that at 2.5 V, so its gain or its systematic offset at low supply is the first suspect; a low-frequency limit cycle (see the loop entry) is the second.

Soft-start target ran ahead of the pump
---------------------------------------

With J in the middle of R1 (three units on each side), J charged towards a level set partly by FB. During start-up the pump could not follow the target: it only clocks once VPUMP passes the pulldown's detector, and then slews VOUT at about 1 V/us. FB sat 0.2 to 0.35 V high for several microseconds, J rose to 0.78 V against its final 0.60 V, and VOUT overshot to -5.11 V at tt with no load, then crept back through the regulation window as J decayed. Two other cures failed. Holding J at GND until GO deadlocked the start: with J and VOUT both at 0 V the amplifier saw no error and never charged VPUMP. Pulling FB up until GO as well started the pump, but at GO the target was still 0 V, so the loop pulled VPUMP below the level at which the drivers switch, and at ss_cold the run stopped at 6.0 us with the drivers' restore junctions forward-biased by 0.8 V. The fix moves J to one unit from VREF (R1a one unit, R1b five), so a lagging FB moves J by a sixth instead of a half and J's excess reaches VOUT five times instead of 8.3 times. J settles at 1.0 V, and the soft-start capacitor is 16 units of 30 by 30 um (29 pF), a time constant of 2.4 to 2.9 us.

Pump released too close to the drivers' threshold
-------------------------------------------------

At ss_cold the pulldown's detector released the pump at VPUMP of about 1.45 V. The first cycles drew more than the pass device gave, VPUMP sagged to 1.28 V, where the drivers' inverters at -40 C hardly switch, and the run stopped with a timestep too small at n1. The detector's tap moved from 0.69 to 0.56 of VPUMP, so the release comes at about 1.8 V at 27 C and -40 C and 1.5 V at 125 C. GO is latched, so VPUMP may then settle below the release level.

Regulation loop slow to settle
------------------------------

The amplifier's split-tail network (four units between the split tail halves, with 9.2 pF across them) cut its low-frequency transconductance about six times and formed a doublet near 45 kHz. After the start-up overshoot the output crept by 30 mV/us through the regulation window, so the error and ripple read there at 2.5 V (248 mV and 29 mV) were a settling tail. The network is now two units, and a 0.2 pF MIM across R2 from VOUT to FB adds phase lead near the crossover. In the loop bench with a behavioural pump the phase margin is 75 to 82 deg at 0 and 50 uA at the three corners, with the crossover at 88 to 149 kHz.

Two units still cut the low-frequency transconductance about three times, which moved the loop's effective zero from 35 kHz (the Miller capacitor's series resistor) down to about 12 kHz. At 2.5 V the output overshot to -5.27 V at tt with no load and decayed with an 8 us time constant, with FB 30 to 47 mV below zero through the window, so the window read 142.8 mV of error and 32.7 mV of ripple at tt and the load step fell on the tail (301 mV at tt, 385 mV at ss_cold). With the same network the loop gain at ss_cold and no load was still 0.99 at 50 kHz: its crossover sat inside the doublet. The network is gone: the two tail sources feed one tail node, and the phase lead comes from the divider alone, whose MIM across R2 grew from 0.2 to 0.4 pF (zero near 160 kHz). A larger MIM (0.8 to 1.6 pF) pushed the crossover to 0.4 to 1.2 MHz with 31 deg left in the loop block bench and was not taken. In whole-circuit runs at 2.5 V the error fell to 3.3 mV (tt, no load) and 9.7 mV (ss_cold, 50 uA), the ripple to 4.8 and 6.0 mV, the load step to 170 and 92 mV, and the loop at ss_cold with no load crosses at 226 kHz with 80.7 deg. The start-up at 2.5 V still overshoots to -5.25 V (tt) and -5.36 V (ss_cold, 50 uA), because the amplifier's output slews at about 0.15 V/us and a lagging FB lifts J by 3 to 6 %, but it settles 1.5 to 4 us after the peak, before the window.

Offset bench trip points on a grid
----------------------------------

The offset bench loaded VPUMP with an ideal 250 uA source, so VPUMP jumped from the pass device's forward-biased drain junction straight to the clamp within one 0.5 mV step of the VOUT sweep, and every trip point fell on that grid. A 7.6 kOhm load (250 uA at 1.9 V) replaced the source. The 167.5 mV sample was nevertheless a real offset: each tail source's mismatch was turned into input voltage by the resistance between the tails. Longer tail sources (4/20), a larger input pair (48/1.5, 72 um2 each) and a larger mirror (5/20) bring the 40-sample spread down from 54.7 to 18.1 mV (one sigma of the trip point).

MIM plates reversed in the schematics
-------------------------------------

The kit's MIM has its top plate (metal 4) on the first terminal. The flying capacitors, couplers and bootstraps had the driver side on that terminal, so their bottom plates, with the larger parasitic to the substrate, sat on the pump nodes and the switch gates, and the 2 % wire loads were on the wrong nets. The layout showed it. Every such MIM now has its bottom plate on the driver side.

Loop bench read the settling, not the loop
------------------------------------------

The tones were injected between the divider tap and the amplifier input, where the source (the divider, about 480 kOhm) is not small against the load, and the output was still settling in the analysis window, which leaked into every tone. The tones now go in series between the rail and the divider's foot, where the rail's impedance is far below the divider's, and the analysis fits each tone together with a quadratic trend.

Faster amplifier stalls the release
-----------------------------------

At 2.5 V the amplifier slews its output from VDD at about 0.14 V/us, so VPUMP reaches the release level 3 to 4 us after EN and the loop winds up while the pump slews, which leaves a 4 to 5 % start-up overshoot and a slow tail. Tail sources four times stronger (16/20) with a mirror to match (20/20) raised the slew to about 0.5 V/us, but VPUMP then rose at 5 V/us while the bottom plates charged through the drivers before the release, and every tran and loop run stopped with a timestep too small at a driver's first inverter, 0.4 to 0.6 us after EN. The change was taken back. The tail at 2.5 V is open (see the corners document).

Planted pass-device fault no longer caught
------------------------------------------

The planted fault that draws the pass device at half its width was caught by the function row only because the start-up at ss_cold, 2.5 V then ran out of time in the old loop. With the split-tail network removed, the half-width device still regulated (-4.966 V at ss_cold, start-up 17.5 us), so no row went from pass to fail. The fault is now a dropped digit, W=6 for 60, which leaves the output at -2.05 V at ss_cold and fails the function row. The design was not changed for it.

Settling measure failed on a run that never settles
---------------------------------------------------

With that fault the tran bench's settling measure (the last crossing of the 2 % band) found no crossing, and sign-off then treated every figure of the run as unmeasured, although the output in the window was plainly printed. The settling time is now the last time outside the band found by a vector search, and it is printed only if the output has stayed inside the band for the last clock period before the window. A normal run gives the same start-up time as before (9.73 us at tt).

Extra corner stops at the release
---------------------------------

``make corners`` at ff, 3.6 V, 27 C with low resistors and MIM stopped at 2.78 us with a timestep too small at a driver's first inverter, while VPUMP stood at 1.95 V and a stage-1 flying node at +1.25 V. The same corner ran to the end before the amplifier lost its split-tail network and half its output current, so the release now arrives on a different trajectory. The cause in the circuit is not found; it is listed with the driver's stop at a low VPUMP, which shows at the same node.

Drawn core in every bench
-------------------------

The drawn core can carry its well junctions into sign-off if it brings its stage outputs and its twelve switch wells out as ports: the level above then holds the p-well diodes and the bottom capacitance of each well, generated from the drawing, and sign-off simulates Magic's extraction of the core in every bench. With that change pumpcore's own sign-off passed (DRC, LVS, extraction, its held-VPUMP row and the planted missing tie), and the model bench agreed within 3.2 mV at tt. The whole run of a fresh clone on 8 cores then failed and took 79 minutes, so the change was not taken onto the main line:

- Efficiency at tt, 3.6 V, 50 uA fell from 20.84 to 18.92 % (20.73 % with the schematic core and the generated well junctions). VPUMP stayed within 5 mV and the blocks outside the core drew the same current while the pump was stopped, but the supply rose from 333 to 366 uA. On the pump-core bench at a held VPUMP of 1.76 V with ideal phases the extracted core drew less than the schematic (264 against 292 uA), and slowing the ideal phase edges from 1 to 6 ns moved that by under 1 uA. The extraction puts 36 to 44 fF on each phase bus to ground and 21 to 36 fF between neighbouring buses, which slows the clock generator's 0.84 um output stages to 4 to 6 ns edges. Output stages four times wider made it worse (17.37 %, and 17.23 % with their prompt predecessors widened too), so the clock generator's own shoot-through is the first suspect. The cause is not found.
- The output error at ss_cold, 2.5 V, no load rose to 157.6 mV against 150 mV, and the loop bench at ss_cold with no load found no tone pair around unit gain.
- The planted pass-device fault stopped with a timestep too small at 4.5 us at tt instead of failing the function row.


Soft-start ramp released by GO
------------------------------

The first linear soft start ramped SS, the amplifier's reference input, from FB's level towards GND from the moment RUN rose. With the Miller amplifier of the time, whose output slewed down at 0.1 to 0.25 V/us, VPUMP reached the release level only 4.7 us after EN at tt, 2.5 V, when the target already led the output by 2.8 V. The pump then chased it at full rate and the output overshot to -5.143 V, still creeping through the regulation window. Releasing the ramp with GO instead, with a small MIM from RUNB to SS that kicks SS about 80 mV below FB at RUN, repeated the failure recorded above for J held until GO: the target led by the kick alone, the loop let VPUMP fall with it after the release, and at ss_cold, 2.5 V the run stopped at 8.47 us with a timestep too small at n2. The ramp runs from RUN again, and the kick stays, because it turns the pass device on at once.

Soft-start ramp ended too abruptly
----------------------------------

With the folded amplifier and the new pulldown the ramp from RUN started the pump 3.4 us after EN at ss_cold, 2.5 V, but the ramp there runs at 0.65 to 0.78 V/us (low resistors and MIM) and stopped within a few hundred nanoseconds at GND. VPUMP was then 0.3 to 0.4 V above its settled level, since tracking the ramp needs R_o C dV/dt of extra drop, and the reservoir could only discharge through the pump, so the output overshot to -5.236 V and a stage-1 idle tie saw 5.46 V. A resistor in series with the ramp's sink makes its last part exponential once SS falls below the sink current times that resistance. Three settings were run at ss_cold and ff_hot, 2.5 V, 50 uA:

.. list-table::
   :header-rows: 1

   * - Sink bias, series resistor
     - ss_cold peak
     - ff_hot start-up
   * - 4 x 0.35/1130, none
     - -5.236 V
     - not run
   * - 4 x 0.35/1130, 1 x 0.35/250
     - -5.118 V
     - not run
   * - 4 x 0.35/1130, 2 x 0.35/250
     - -5.039 V
     - 16.4 us, still drifting 6 mV in the window
   * - 4 x 0.35/940, 2 x 0.35/200
     - -5.147 V
     - 14.6 us
   * - 4 x 0.35/1130, 2 x 0.35/200 (taken)
     - -5.070 V
     - 15.8 us

The ramp's rate follows VDD less its bias device's threshold over a res_high_po and the MIM, so it spreads from 0.38 V/us (ff_hot, 2.5 V) to 1.2 V/us (ss_cold, 3.6 V). A rate that follows VDD suits the pump, whose pass device also gives more current at a higher supply, but the spread is what leaves the start-up at ff_hot, 2.5 V near 16 us.

Clock gap at the edge of the band
---------------------------------

A 0.9 us clock gap at 50 uA with 300 pF on the rail lets the output drift up by 150 mV whatever the loop does, since the pump does not transfer while the clock is stopped. With the missing-edge hold in place the clock-gap row read 148.7 mV at tt, met by 1.3 mV. The on-chip output capacitor went from 56 to 84 units (100 to 150 pF), which cuts the drift to about 130 mV.

Bootstrap drive left undrawn
----------------------------

The bootstrap inverter pairs of the driver conduct together at each fall of S (MR-6). A NOR of S and the delayed phase on the pull-down gates cut the crowbar charge from 10.4 to 4.0 fC a period and the three drivers' VPUMP current by 2.2 uA in the driver bench at tt, 1.9 V, with the switch drive unchanged. The change adds four devices to each half of the driver, which the drawn pump core does not have, so its LVS would fail. It is kept out of the main line until the core is redrawn.

PG slews up below 1 V/us
------------------------

The folded amplifier puts its PMOS driver (4/1) at VDD, so PG follows a step of VDD and the line step in the loop block bench fell from 184 to 37 mV at tt (241 to 46 mV at ss_cold). Its slew down is 4.7 to 8.7 V/us, but its slew up, with PG rising from its low limit, is set by the tail current into the 3.5 pF Miller capacitor: 0.67 V/us at tt, 0.34 V/us at ss_cold and 4.2 V/us at ff_hot (erroramp block bench, input stepped by 0.3 V into a pass device). About 3 uA more of tail and sink current would reach 1 V/us at ss_cold, which the efficiency budget at 3.6 V does not hold, or a slew-boost stage. A smaller Miller capacitor moves the loop's zero. The output clamp (M14, M15) stops PG 2.3 V below VDD at tt and 1.9 V at ff_hot, but not at ss_cold, 2.5 V, where PG can fall to about 0.07 V.

Flying nodes kicked before the release
--------------------------------------

With the folded amplifier every tran and load-step run at tt, 3.6 V stopped 1.1 to 1.9 us after EN with a timestep too small at a driver's first inverter (pa_n of the stage-3 driver), before GO. The signals there were clean, but every flying node of all three stages had risen to +0.52 V and was still rising: before the release both bottom plates follow VPUMP through the drivers' output PMOS, which conducts only once VPUMP passes its threshold, so with VPUMP rising at about 4 V/us the plates caught up by 0.7 V within 20 ns and the 1/0.5 stage ties could not hold the top plates at GND. The kick on SS, a weaker output sink in the amplifier (stable, but the start-up then overshot to -5.21 and -5.48 V) and ngspice's step and method options each moved or kept the stop, and a 300 pF reservoir removed it in one run and not in the next. The fix limits the pass current until GO: the pass device's gate is taken from PG only once GO is up, and before that it mirrors the bias diode of the clamp (about 250 times 1 uA), so VPUMP rises at about 1 V/us whatever the amplifier does. The reservoir stays at 300 pF.

Clock loss after the gap hold
-----------------------------

``make clockloss`` (clock stopped 5 us with EN high, tt, 3.6 V, no load) ran cleanly on the previous circuit. With the gap hold, the folded amplifier and the precharge mirror it does not. At -40 C the run stops 2.0 us after EN, just after the release, with a timestep too small at the stage-1 driver's first inverter while VPUMP rises to 2.26 V and the first transfers drive n1 to -1.5 V; the tran bench at the same point in the signoff run passes. At 125 C RUN falls 2.04 us after the last edge, and at that moment the node between the two NMOS of PB's pull-down in the clock generator (kb2), which floats while GO is low, is kicked to 6.05 V with PB and its predriver 0.13 and 0.29 V above VDD: 6.14 V across the oxide of the NMOS below it. After the clock's return the output overshoots to -5.485 V. Neither is analysed yet; both are listed.

Start-up figure from a stopped run
----------------------------------

A tran run that stopped with a timestep too small at 2.08 us still printed startup_us = 1.08, because the settling search found the last point of the short record outside the band. The start-up time and the most negative output are now printed only when the run reached its regulation window and the window does not drift.

Pass-device fault no longer caught
----------------------------------

With the precharge mirror and the drift check in tran, the planted pass device of W=6 for 60 no longer fails the function row. At tt and ff_hot the output still drifts by 63 and 29 mV through the window, so tran withholds its figures, and at ss_cold the run stops at 20.05 us with a timestep too small at n1; sign-off counts neither as a row gone from pass to fail. The fault stays in the configuration and is listed as a miss. A second circuit fault was added: the amplifier's input device M1 drawn with L=8 where 10 was meant, which moves the DC trip point by 93.6 to 144.0 mV over the three corners and fails the trip-point row.

Restart after a short disable
-----------------------------

The benches started once from a long idle and ended with the disable, so a restart was never run. A restart bench at 3.6 V and no load (start-up, disable after 20.5 us, EN low for a set time, start-up again) showed two faults. After a short disable FB has not settled back at its idle level of about 0.97 V when RUN rises (0.81 V 2 us after a disable at ss, -40 C), and SS, which follows FB, starts the ramp from there, so the target runs ahead of the output. With EN low for 420 ns the output reaches -5.23 to -5.34 V at tt and ss, a stage-1 tie sees up to 5.54 V, and at tt, -40 C the run stops 1.2 us after EN with a timestep too small at the stage-1 driver's pb_n, with PA falling and PB rising within the same nanosecond and VPUMP at 2.35 V. The second fault held after any disable. PG's pull-up at disable kicks the amplifier's Miller node z, and through it b, toward VDD, and with equal inputs nothing pulls them back: b still stood at 3.01 V against its balanced 1.95 V 10 us after a disable at ss, -40 C, and at 2.75 V against 2.04 V 100 us after one at tt, -40 C. The restart then found PG far lower than a start from a long idle does (1.08 against 1.89 V 1 us after EN), VPUMP overshot to 2.19 V, a stage-3 switch saw 5.44 V of gate voltage, and after 100 us of EN low both tt and ff at -40 C stopped with a timestep too small 2 us after EN, as the clock-loss return had done.

A pmos from z to a, gated by RUN, removed the second fault at 3.6 V, but at 2.5 V a (about 0.94 V at ss, -40 C) lies below the pmos threshold, and z stayed 0.27 V above a. An nmos beside it, gated by RUNB, completes the pair. At ss, 2.5 V, 125 C the restart after 10 us of EN low now follows the first start of the same run within 3 mV. The first fault is a matter of timing and is met by the minimum EN-low time of 10 us in the datasheet, which the restart rows check at 2.5 and 3.6 V and at both temperature ends. The 420 ns rows stay as listed misses. With the pair in place ``make clockloss`` at -40 C no longer stops, and its return, 3 us after RUN fell, is such a short restart: -5.144 V at -40 C and -5.222 V at 125 C.

The same bench showed that the first start at ss, 2.5 V, 125 C with no load reaches -5.186 V, and the restart after 10 us -5.184 V. No locked row runs ss at 125 C, so this start-up overshoot had not been seen; it is listed.

A power-up bench (``make powerup``) ramps VDD from 0 to 3.6 V in 20 us with VCCD, VREF and the load present from the start and EN held low until 10 us after VDD passes 2.5 V. At tt and at ss, -40 C with low resistors and MIM, at 0 and 50 uA, every start stays above -5.02 V, the gate voltage is at most 5.24 V, and the output settles within 6.4 to 9.3 us. These runs begin from ngspice's operating point at VDD = 0, which leaves every well at GND. Two earlier runs of the same ramp at ss, -40 C, made outside the bench, began from an operating point with a stage-2 well at +0.5 V: the one at no load stopped 1.9 us after EN with a timestep too small at the stage-1 driver's pa_n, and the one at 50 uA overshot to -5.25 V. A third, with VREF rising only 1 us after VDD passed 2.5 V, overshot to -5.19 V at no load. The datasheet therefore asks for VCCD and VREF before VDD, and the power-up from other initial states is listed.

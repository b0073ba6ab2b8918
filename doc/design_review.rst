Design review
=============

The plan and the first circuit were reviewed by hand calculation and by runs of the whole circuit at the typical corner. Each finding below names the fix and the bench or run that covers it, with the result it gave. A figure marked *tran tt* comes from ``signoff sim signoff/negpump.toml tran --corner tt --at iload=5e-5`` on the schematic; figures marked *signoff run* come from the whole run whose time is given in the README.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR-1
     - Input-side switch of stage 1 at VPUMP 1.67 V: a coupler swinging 0 to VPUMP cannot both open and block it.
     - serious
     - input-side gates swing 2 VPUMP from a local bootstrap and are restored to the stage output
     - driver bench at VPUMP 1.9 V: on 1.58 V (input side) and 1.70 V (output side), off at most 0.09 V. At VPUMP 1.2 V the bench stops with a timestep too small at the first PA edge (doc/failures.rst), so the low level is unmeasured and listed.
   * - DR-2
     - Loop phase margin of 3 to 20 deg with a dominant Miller pole.
     - serious
     - Miller capacitor with a series resistor, and a 0.4 pF feed-forward MIM across the divider's R2 against the divider's own lag (a split-tail network between the amplifier's tail halves was tried first and removed, see CL-3)
     - loop block bench with a behavioural pump: 52.8 deg at worst (ff_hot, 50 uA). Row loop_phase_margin in the signoff run: 79.7 to 96.9 deg at all six points, crossovers 224 to 484 kHz (see CL-3)
   * - DR-3
     - 5 to 50 uA step undershoots 350 to 700 mV.
     - serious
     - faster loop and 100 pF of output MIM
     - signoff run: undershoot 17 to 40 mV at 3.6 V, 75 to 134 mV at 2.5 V (met); recovery 0 us at every point (met)
   * - DR-4
     - ss_cold, 2.5 V, 50 uA: VOUT stalls near -4.85 V.
     - serious
     - pass device with at most 0.3 V drop at 300 uA, 200 pF reservoir
     - passdev bench at ss, -40 C, 2.5 V: 42 mV drop at 300 uA, 3.1 mA fully on; signoff run: function -4.994 V at ss_cold (met)
   * - DR-5
     - Saturated amplifier at EN rising drives VOUT towards -10 V.
     - serious
     - soft start on J, amplifier output range limited, VPUMP clamp
     - passdev bench: clamp 2.26 to 2.29 V; signoff run: start-up 7.1 to 13.7 us at 50 uA (met)
   * - DR-6
     - Efficiency budget left out the bottom-plate and pre-driver charge.
     - serious
     - pre-drivers on VPUMP, one overhead figure in every budget
     - signoff run: 23.0 % at tt 3.3 V, 20.8 % at tt 3.6 V, 31.7 % at tt 2.5 V, 20.2 % at ff_hot 3.6 V (met, see CL-8; the 2.5 V stretch of 35 % missed); no-load current 170.0 uA (met)
   * - DR-7
     - A switch in the divider path cannot turn on at ss_cold.
     - serious
     - no switch carries the divider current; J alone is held at GND with RUN low
     - signoff run: vout_error 38.8 mV at worst (ff_hot, 2.5 V, no load), vout_offset 29.0 mV over 40 samples (both met)
   * - DR-8
     - Start-up at 125 C forward-biases the p-wells of the switches.
     - moderate
     - each switch in its own p-well tied by a select pair to the lower channel terminal; junctions_reversed row
     - signoff run, tt: forward bias in regulation 0.09 V; at the release of the pump 0.70 V on stage 2's input-side well, near 5 us 0.50 V on stage 3's output-side well, and 0.72 V in the disable on driver restore devices (listed, see CL-9)
   * - DR-9
     - With EN low the 50 uA load lifts VOUT above GND.
     - moderate
     - pulldown NMOS from VOUT to GND, on while RUN is low
     - tran tt: VOUT at most +11 mV in the first microsecond; pulldown bench: at most +60 mV at ff, 125 C
   * - DR-10
     - VPUMP charges to VDD while the clock is lost.
     - moderate
     - VPUMP clamp, and RUN low after about 1 us without a clock
     - clock-loss run (``make clockloss``, tt, 3.6 V, no load, clock held low 5 us): RUN falls 1.30 us (-40 C) and 1.71 us (125 C) after the last edge; VOUT held within 1.3 mV of GND while the clock is lost, and after the return at most -4.995 V (-40 C) and -5.011 V (125 C); gate_v 5.44 V, drain_v 8.67 V, dnw_v 5.29 V, forward_v 0.85 V (forward bias listed)
   * - DR-11
     - Disable at 3.6 V: a pulldown gate driven to VDD sees up to 8.6 V.
     - serious
     - gate driven through a PMOS cascode with its gate at GND and clamped to VOUT + 4.1 V at most by three diode-connected NMOS
     - signoff run over the whole disable: gate_v at most 5.14 V at 3.6 V (ss_cold, 125 C), from a stage-1 idle tie, not the pulldown; pulldown bench: 5.14 V at every corner. At 2.5 V the same tie sees 5.58 V at ss_cold during the start-up overshoot (listed)
   * - DR-12
     - Clock lost with EN high: the target restarts near -9 V.
     - serious
     - RUN is EN and a clock seen within 0.65 to 1.84 us; RUN low holds J at GND, so a returning clock starts from J = 0
     - clkgen bench: RUN falls 0.65 to 1.84 us after the last edge at every corner. Clock-loss run: the most negative VOUT after the return is -5.13 V at -40 C but -5.39 V at 125 C, where VOUT already sat at -5.17 V before the loss; the start-up overshoot at no load and 125 C is open (listed)
   * - DR-13
     - Disable: stage-3 p-wells rise above their n+ nodes as the pulldown lifts VOUT.
     - serious
     - select pairs keep each well at the lower terminal; the phases stop with both bottom plates high and the stage ties pull every node to GND
     - signoff run, tt, 3.6 V: stage wells at most 0.06 V forward through the disable; the switch-gate restore devices of the drivers 0.72 V (listed)
   * - DR-14
     - Signed error figures meet a lone maximum by their sign.
     - serious
     - every bench prints magnitudes
     - tran, loadstep and offset print abs(); the loop-margin tests feed both signs of feedback

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - CR-1
     - tran stops 1.3 to 1.8 us after EN with a timestep too small; flying nodes 0.6 to 0.7 V above their inputs.
     - serious
     - p-well diodes drawn with a small area (their series resistance was the solver's trouble), the pump clocked only once VPUMP is above 1.45 V with every flying capacitor precharged, input-switch wells coupled to their node
     - tran at every point runs from EN through the disable, 204 to 456 s each; forward bias 0.09 V in regulation, 0.71 V at the moment of release and 0.72 V in the disable (listed)
   * - CR-2
     - The configuration named the leaf netlists with ``netlist``.
     - serious
     - ``schematic = "build/netlist/{cell}.spice"``
     - make tran and the signoff run
   * - CR-3
     - 21 to 30 s of CPU per simulated microsecond.
     - serious
     - p-well diode areas, a lean driver (26 MOSFETs) and stage (15), a clock generator of 72, shorter benches, ``minutes = 10`` on each long bench
     - signoff run: 264 to 560 s of analysis for each 23 us tran with the machine shared, the whole make check 56 minutes on 8 cores
   * - CR-4
     - Every row under one wildcard in the pending list.
     - moderate
     - one pending row per unmet row with its figure
     - signoff/pending
   * - CR-5
     - Offset 52.5 mV against a 50 mV budget.
     - minor
     - none yet
     - goal vout_total_mv
   * - CR-6
     - The pulldown's p-well diodes had anode and cathode swapped.
     - serious
     - anode on the p-well (VOUT), cathode on the deep n-well (GND)
     - tran tt reaches -5.05 V
   * - CR-7
     - With EN low the stage nodes drift to +0.41 V.
     - serious
     - idle ties on every flying node and stage output, gated by HOLD; both bottom plates follow VPUMP until the pump is released
     - tran tt: every pump node within 0.01 V of GND in the first microsecond

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - RR-1
     - Pulldown released with RUN lets the load lift VOUT above GND at -40 C.
     - serious
     - released by a VPUMP detector (about 1.45 V at 27 C, 1.2 V at 125 C, since raised to 1.8 V, see CL-2) and latched; the same signal, GO, starts the phases
     - pulldown bench: VOUT at most +8 mV at -40 C, 3.6 V; tran tt: +11 mV
   * - RR-2
     - A body-select pair leaves the well floating over a threshold band.
     - serious
     - kept the select pair (2/0.5, 8/0.5 on the input side), with a 100 fF MIM that makes each input-side well ride its node's edges
     - stage bench at VPUMP 1.9 V: forward bias 0.53 V without the MIM, 0.10 V with it; tran tt in regulation 0.09 V
   * - RR-3
     - Pulldown gate at VOUT with its drive from VDD blocks 8.75 V.
     - serious
     - PMOS cascode with its gate at GND
     - signoff run: drain_v 8.65 V at most, on the cascode; gate_v 5.14 V at most at 3.6 V
   * - RR-4
     - The loop arithmetic gave 35 to 37 deg, and the crossover moves with load.
     - serious
     - zero below the lowest crossover, phase lead from the divider's feed-forward MIM
     - row loop_phase_margin at 0 and 50 uA: 79.7 deg at worst (ss_cold, 50 uA), at every point
   * - RR-5
     - J not held after a lost clock.
     - serious
     - J held at GND whenever RUN is low
     - clock-loss run: J restarts from GND at both temperature ends; the overshoot at 125 C is listed under DR-12

Review of the corners and the layout
------------------------------------

Findings of the work on the corners, the loop and the drawn pump core, each with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - CL-1
     - The soft-start node J sat in the middle of R1, so a lagging FB raised its target: J overshot its final value by 30 %, and VOUT reached -5.11 V at tt with no load, then crept back through the regulation window.
     - serious
     - J one unit from VREF (R1a one unit, R1b five), 29 pF, so FB's lag moves J by a sixth
     - tran tt, no load: J rises monotonically to 1.0 V; VOUT -5.057 V in the window (was -5.094 V and creeping), start-up 10.5 us
   * - CL-2
     - At ss_cold the pump was released at VPUMP 1.45 V, sagged to 1.28 V where the drivers barely switch, and the run stopped.
     - serious
     - release detector tap from 0.69 to 0.56 of VPUMP: about 1.8 V at 27 and -40 C, 1.5 V at 125 C
     - pulldown bench: release at 1.74 V (tt); tran ss_cold 2.5 V, 50 uA: -4.993 V, start-up 17.0 us
   * - CL-3
     - The amplifier's split-tail network cut its low-frequency transconductance six times and left a doublet near 45 kHz: a slow settling tail.
     - moderate
     - first two units between the tails and a 0.2 pF MIM across R2, which still left a tail; then no network at all (one tail node) and a 0.4 pF MIM across R2
     - whole circuit, loop bench: 79.7 to 96.9 deg at all six points (ss_cold with no load 80.9 deg at 224 kHz); tran at 2.5 V: error 1.5 to 38.8 mV, ripple at most 9.2 mV, load step at most 134 mV
   * - CL-4
     - Tail-current mismatch, multiplied by the resistance between the tails, gave 167.5 mV of output offset; the offset bench's ideal load put trip points on the sweep grid.
     - serious
     - longer tails, larger input pair and mirror; a resistive load in the bench
     - offset bench, 40 samples at tt: 56.0 mV at worst with four units between the tails, 30.9 mV with two, 29.0 mV with none in the signoff run (was 167.5 mV)
   * - CL-5
     - The flying, coupler and bootstrap MIMs had their bottom plates on the pump nodes and switch gates.
     - moderate
     - bottom plates on the driver side, in the schematics and the layout
     - LVS of the drawn core tells the plates apart (it failed against the new schematic until the layout followed)
   * - CL-6
     - At 2.5 V the start-up overshoots by 4 to 5 % and its tail is still 30 mV/us in the regulation window.
     - serious
     - the split-tail network removed (CL-3); a faster amplifier had stalled the release (doc/failures.rst)
     - signoff run at 2.5 V: error at most 38.8 mV, ripple at most 9.2 mV, undershoot at most 134 mV; make corners slow_hot: -5.018 V, 17.1 mV of ripple; the overshoot itself (to about -5.36 V at ss_cold) remains
   * - CL-7
     - The kit's Magic rules extract no p-well junction, and signoff accepts neither an extraction with the pw2dn diodes put back nor a schematic with them, so the benches cannot simulate the drawn core with its well junctions.
     - moderate
     - the signoff run keeps the schematic core; make tran-extracted runs tt on the extracted core with the diodes put back; with the wells brought out as ports sign-off simulates the extraction, but that run missed efficiency at 3.6 V (18.92 % at tt) and was not taken
     - tran-extracted, tt, 3.3 V, 50 uA, with the current amplifier and divider: -4.998 V, 4.5 mV of ripple, start-up 9.7 us, efficiency 21.7 %, forward_v 0.72 V; pumpcore's own configuration passes DRC, LVS and its held-VPUMP row on Magic's extraction
   * - CL-8
     - At ff_hot and 3.6 V the efficiency was 19.83 % against 20 %: the amplifier's output stage drew 9.4 uA, and the pulldown's release detector kept drawing 1.8 uA after the release.
     - moderate
     - output-stage pull-up halved (17/20, 2.5 times its mirror), detector's pull-up path switched off by GO
     - tran ff_hot, 3.6 V, 50 uA: 20.22 % (supply 342.8 uA, was 348.8 uA); pulldown bench: release at 1.744 V as before, no current once GO is up; offset bench at tt: trip error 5.1 mV (was 0.9 mV) against the 30 mV budget
   * - CL-9
     - The forward bias has three moments: the release (the first fall from the precharged state drops a flying node 1.6 V while IN and OUT sit at 0 V, and the switch gates rest at 0 V), the first large transfers near 5 us (output-side wells, a 0.5 V dip below VOUT inside the select pair's dead band), and the disable (the drivers' gate-restore devices, whose gate nodes float below the stage output).
     - serious
     - open; eight attempts, among them a one-sided release, a stage-referred hold, a gate refresh through the disable, a disable with the bottom plates low and start-up coupling of the output-side wells, did not move the row; the start-up transfers draw close to 1 mA, and make wells shows the forward bias passing 0.2 V at about 150 uA (doc/failures.rst)
     - row junctions_reversed: 0.84 V at worst (ff_hot, -40 C, 3.6 V), 0.09 to 0.10 V in regulation; listed

Review of the corners, the drawn core and the model
---------------------------------------------------

The circuit of the previous section was read as netlists and run at cases that no bench covered then: steps on VDD, a clock gap shorter than the clock-loss timer, the 2.5 V start-up, clocks of 9 and 11 MHz, and the drawn core in every bench. Each finding names the fix and the run that covers it. *signoff run* figures are from the whole run of a fresh clone whose time the README gives; *block bench* figures from the cell's own bench in benches/blocks.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - MR-1
     - Efficiency at 3.6 V is 20.2 % on the schematic and 18.9 % on the extracted core: the overhead is about 196 of the 197 uA that 20 % allows.
     - serious
     - open; half-width switches and inverters, bottom-plate charge sharing and a redrawn core are the next work. This change lowers the overhead a little (amplifier 2.2 to 2.5 uA less, the pulldown's comparator off once GO is up)
     - row efficiency: 20.55 % at worst on the schematic (ff_hot, 3.6 V), was 20.22 %; 21.9 % on the extracted core at tt, 3.3 V, and missed at 3.6 V on the extracted core (listed)
   * - MR-2
     - A 0.3 V step on VDD moves VOUT by 140 to 200 mV, because PG is referred to GND.
     - serious
     - the amplifier's input pair is folded so that its Miller-wrapped output driver is a PMOS at VDD
     - row line_step: 26.9 mV at worst (ss_cold), 23.0 mV at tt, 20.1 mV at ff_hot; loop block bench: 37 to 46 mV (was 184 to 241 mV)
   * - MR-3
     - The 2.5 V start-up overshoots to -5.25 V (tt) and -5.36 V (ss_cold), and a stage-1 idle tie sees 5.58 V.
     - serious
     - the soft start ramps SS, the amplifier's reference, from just below FB to GND at a constant current and ends in an exponential of about 1.5 us (doc/failures.rst)
     - rows startup_peak and rating_all_modes: most negative start-up output -5.062 V (ss_cold, 2.5 V, no load), was -5.36 V; gate voltage in every mode 5.24 V at most
   * - MR-4
     - The pulldown releases the pump on an NMOS threshold, 1.2 to 1.7 V over the corners.
     - serious
     - a two-thirds tap of VPUMP compared with VREF, GO latched until RUN falls, the comparator and its tap off once GO is up
     - pulldown block bench: release at 1.817, 1.815 and 1.820 V at tt, ss_cold and ff_hot (0.8 to 1.1 % above 1.8 V), no current from VPUMP once released
   * - MR-5
     - HOLD is held to VOUT only through about 1.1 MOhm once GO is up, and runs beside the switch-gate tracks in the drawn core.
     - moderate
     - a 1 pF MIM from HOLD to VOUT and an NMOS that empties HOLD to VOUT when GO rises; the shield in the layout comes with the redrawn core
     - pulldown block bench: HOLD within 80 to 89 mV of VOUT under a 50 fF kick at 10 MHz; tran prints HOLD's lift in the window
   * - MR-6
     - The drivers' bootstrap inverter pairs conduct together at each fall of S.
     - minor
     - designed (a NOR of S and the delayed phase on the pull-downs: crowbar charge 10.4 to 4.0 fC a period) but not in the circuit, because the drawn core does not have it; listed
     - driver block bench at 1.9 V with the change
   * - MR-7
     - The load step falls on the 2.5 V start-up tail, the disable lasts 1.5 us with the ratings printed regardless, and the window has no drift check.
     - moderate
     - the load step comes at 22 us, the line step and the clock gap at 20 us, each after a 1 us drift check; tran runs the disable to 24 us and prints the device figures only if VOUT is then above -0.3 V, and withholds its window figures when they drift by more than 15 mV
     - every bench's drift_mv in the signoff run
   * - MR-8
     - Copies made with m= share one mismatch draw; stress.py passes an NMOS in a p-well with no diode; loop_margin.py ignores a re-crossing of unit gain; the stress tests pick a worst in both orders only for gate_v.
     - moderate
     - repeated instances in the amplifier and the clamp; stress.py raises on such an NMOS; loop_margin.py fails on a re-crossing; tests for drain_v, dnw_v and forward_v in both orders and for a re-crossing
     - tests/test_stress.py, tests/test_loop_margin.py
   * - MR-9
     - No planted circuit fault moves a figure of the model.
     - moderate
     - row model_vout on the model's own output at 50 uA at every corner; the divider fault (R2 one unit short) is aimed at it
     - fault divider_short: model_vout caught in the signoff run (the model at -4.791 V at tt, -4.789 V at ss_cold and -4.849 V at ff_hot)
   * - MR-10
     - The pump-core bench drives the phases from ideal sources.
     - minor
     - open; comes with the redrawn core
     - signoff/pumpcore.toml
   * - MR-11
     - A restart soon after a disable overshoots and overstresses a gate; the Miller node keeps its disable kick.
     - serious
     - Miller node tied while RUN is low; EN low 10 us
     - restart rows (420 ns listed)
   * - RV-1
     - An NMOS output driver referred to GND holds PG still while VDD moves.
     - serious
     - folded input pair, PMOS driver at VDD (MR-2); its slew up is 0.34 to 0.67 V/us at ss_cold and tt against the 1 V/us asked (listed)
     - rows line_step and loop_phase_margin: loop margin 69.95 deg at worst (ss_cold, 50 uA), crossover 194 to 291 kHz
   * - RV-2
     - An RC soft start of 3 us asks more of VPUMP at ss_cold and 2.5 V than the pass device gives.
     - serious
     - linear ramp of SS (MR-3); it spreads from 0.38 to 1.2 V/us at the output over the corners and supplies, since its current follows VDD over a res_high_po
     - rows startup and startup_peak: start-up 16.5 us at worst (ff_hot, 2.5 V), most negative output -5.062 V
   * - RV-3
     - A clock gap shorter than the timer winds the loop up, kicks HOLD and drives a gate to 5.8 V; at ss_cold the timer ends RUN inside a 0.9 us gap.
     - serious
     - a missing-edge detector raises GAP about 200 ns after the last edge and holds the pass device's gate at VDD until the next edge, without forcing the amplifier's output; the clock-loss timer is drained only while GAP is up, so RUN falls 1.4 to 2.7 us after the last edge; GO latched; 150 pF on chip
     - rows clock_gap and rating_clock_gap: 141.6 mV at worst (ss_cold), gate voltage 5.24 V; clkgen block bench: GAP after 183 to 231 ns at five corners, RUN high through a 0.9 us gap at each
   * - RV-4
     - The overhead budget of 130 uA was not reachable as itemised.
     - moderate
     - budget rebuilt in the plan; the work comes with MR-1
     - efficiency row
   * - RV-5
     - The select pair's dead band, not a shared rail, is the cause of the forward bias.
     - serious
     - open; the ride MIMs come with the redrawn core
     - row junctions_reversed: 0.88 V at worst (ff_hot, -40 C, 3.6 V)

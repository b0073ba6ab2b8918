negpump datasheet
=================

negpump generates a regulated -5.0 V rail for the erase and verify circuits of an embedded flash array. It runs from a 2.5 to 3.6 V supply over -40 to 125 C and delivers 0 to 50 uA into a 200 pF rail, with 150 pF of its own on chip. A PMOS pass device regulates the pump supply VPUMP near 1.8 V, and a three-stage cross-coupled negative charge pump, clocked at 10 MHz in four non-overlapping phases, multiplies it by -3. Every device is a SKY130 g5v0d10v5 transistor, a cap_mim_m3_1 capacitor or a res_high_po resistor, and every pump switch sits in an isolated p-well inside a deep n-well at GND.

Block diagram
-------------

::

   CLK, EN (VCCD) -> lvlshift -> clkgen -> PA PB S1 S2 -> driver x3 -> stage 1 -> stage 2 -> stage 3 -> VOUT
                                   ^ GO                      | VPUMP supplies drivers and bottom plates
   VDD -> passdev -> VPUMP (300 pF, clamp) -------------------+
            ^ PG                                      pulldown: holds VOUT and the stage nodes at GND
   erroramp <- FB, SS <- divider: VREF - 1 unit - J - 5 units - FB - 25 units - VOUT    until VPUMP passes 1.8 V, then GO
      soft start: SS ramps from FB's level to GND from RUN
   clkgen: GAP after about 200 ns without a clock edge holds the pass device's gate at VDD

The error amplifier compares the divider tap FB with SS, the soft-start reference, which rests at GND in regulation. FB sits at 0 V when VOUT is -5.0 V, since J, one unit below VREF, settles at 1.0 V and VOUT is then -25/5 of J. The amplifier's input pair is folded so that its output driver is a PMOS at VDD, and it drives the gate of the pass device, which feeds VPUMP and its 300 pF reservoir, so a step on VDD moves the gate with it. Until GO the pass device instead mirrors a 1 uA bias, so VPUMP rises at about 1 V/us while the bottom plates precharge. The clock generator makes two complementary bottom-plate phases (PA, PB) with a gap between them and two switch phases (S1, S2) inside them, so that a transfer switch conducts only while its flying capacitor is pulled down.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - VDD
     - supply
     - 2.5 to 3.6 V
     - pass device, clock generator, amplifier, pulldown
   * - VCCD
     - supply
     - 1.6 to 1.95 V
     - logic levels of CLK and EN only
   * - GND
     - ground
     - 0 V
     - substrate and every deep n-well
   * - CLK
     - input
     - VCCD levels, 10 MHz
     - system clock
   * - EN
     - input
     - VCCD levels
     - high runs the pump; low until VDD is within 2.5 to 3.6 V, and low for at least 10 us before each rise
   * - VREF
     - input
     - 1.2 V
     - reference; it feeds the divider (about 2 uA) and the gate of the pulldown's release comparator
   * - VOUT
     - output
     - -5.0 V
     - 0 to 50 uA into a 200 pF rail

Operating modes
---------------

RUN is EN together with a clock edge seen within about the last microsecond, and every mode follows RUN.

While RUN is low the pass device is off, VPUMP is discharged, SS follows FB, the amplifier's Miller capacitor is tied to its balanced level, and the pulldown holds VOUT, n1, n2 and the six flying nodes at GND with any load on the rail.

When RUN rises, the pass device charges VPUMP while both bottom plates of every stage follow it up and the stage ties hold the top plates at GND, so that every flying capacitor is precharged. The fall of RUNB kicks SS about 80 mV below FB (120 mV at 3.6 V) through a small MIM, so the amplifier turns the pass device on at once. Once VPUMP passes 1.8 V, compared with VREF through a tap of two thirds, the pulldown lets go of the rail and latches GO, and the phases start. SS ramps towards GND at 0.4 to 1.2 V/us referred to the output (slowest at ff_hot and 2.5 V, fastest at ss_cold and 3.6 V), and its last part is an exponential of about 1.5 us, so the pump slows down with it. When EN has been low for the minimum time given below, the output settles without passing -5.15 V at every point that the benches run except ss, 2.5 V, 125 C with no load, where it reaches -5.19 V (listed).

In regulation the loop holds VPUMP at the level that gives -5.0 V at the output, from no load to 50 uA.

When EN falls, RUN falls, the phases stop with both bottom plates high, the pass device turns off and the pulldown pulls the rail up to GND while the stage ties take every node to GND.

EN must stay low for at least 10 us, with VDD within 2.5 to 3.6 V, before it rises, both after a disable and at power-up. In that time the rail reaches GND and FB and SS settle at their idle level of about 0.97 V, so a restart follows the same path as a start from a long idle (the restart rows: at 3.6 V the output stays above -5.06 V and no gate exceeds 5.15 V). After a shorter disable FB is still below its idle level when the ramp starts, so the target runs ahead of the output and the pump overshoots. With EN low for 420 ns at 3.6 V and no load the output reaches -5.34 V at ss and 125 C, and a gate sees 5.54 V at ss and -40 C (listed). At power-up VCCD and VREF come up first, and EN stays low while VDD is below 2.5 V, because RUNB cannot hold SS to FB and the Miller capacitor to its level before VDD is up, and then for the same 10 us.

About 200 ns after the last clock edge the clock generator raises GAP, which opens the pass device's gate from PG and holds it at VDD, so VPUMP stops rising while the pump stands still and the amplifier, whose own output is not forced, integrates only the real error. The first edge after the clock's return clears GAP. VOUT drifts up by the load current over 350 pF during a gap, about 130 mV in 0.9 us at 50 uA.

A clock lost for longer is a disable: RUN falls 1.4 to 2.7 us after the last edge, never inside a 0.9 us gap. When the clock returns RUN rises again. A return at least 10 us after RUN fell is a start-up like any other, and a sooner one is a restart after a short disable, with its overshoot.

Departures from the reference design
------------------------------------

The pump follows the cross-coupled structure of "Negative high voltage DC-DC converter using a New Cross-coupled Structure" (Zhao, Kim and Kim) in its four-phase clocking (section III.A) and its capacitively coupled gate drive (section III.B). It departs from it in these points.

.. list-table::
   :header-rows: 1

   * - Reference design
     - negpump
     - Reason
   * - LDMOS switches and a Schottky clamp in the gate driver
     - g5v0d10v5 NMOS switches, each in its own isolated p-well with a well-select pair, and MOS restore devices for the coupled gates
     - SKY130 has neither LDMOS nor Schottky devices
   * - stage supplies switched for a gain of -4X to -7X
     - three equal stages in series (-3X) from a continuously regulated VPUMP
     - every internal swing stays near VPUMP, so 5 V devices suffice, and the loop regulates a single analog level
   * - 1 MHz, capacitors scaled 8:4:1
     - 10 MHz, equal 30 pF flying capacitors
     - equal current flows in every series stage, and the higher clock rate makes the capacitors smaller

Electrical characteristics
--------------------------

The typical column is at tt, 3.3 V, 27 C and 50 uA unless it names another point. The worst is over every point that the specification's row names at tt, ss_cold (ss, 2.5 V, -40 C, low resistors and MIM) and ff_hot (ff, 3.6 V, 125 C, high resistors and MIM), supplies from 2.5 to 3.6 V and loads of 0 and 50 uA. *Schematic* figures come from the whole signoff run of ``make check`` that the README times; *extracted* ones from ``make tran-extracted``, the tran bench at tt on the pump core drawn in Magic and extracted with its p-well diodes put back; *model* ones from the real-number model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst over the corners
     - Source
     - Run
   * - Output voltage, 50 uA
     - -5.15 to -4.85 V
     - -4.994 V
     - -4.990 V (ss_cold, 2.5 V)
     - schematic
     - signoff run
   * - Output voltage, 50 uA
     - -5.15 to -4.85 V
     - -4.991 V
     - 
     - extracted
     - make tran-extracted
   * - Output error, 0 to 50 uA, 2.5 to 3.6 V
     - 150 mV
     - 6.2 mV
     - 12.9 mV (tt, 2.5 V, no load)
     - schematic
     - signoff run
   * - Offset of amplifier and divider, 40 samples
     - 150 mV
     - 
     - 28.5 mV (sample 25)
     - schematic
     - signoff run
   * - Error and offset together (goal)
     - 150 mV
     - 
     - 41.4 mV
     - schematic
     - signoff run
   * - Trip point without mismatch (own budget)
     - 30 mV
     - 2.9 mV
     - 3.4 mV (ff_hot)
     - schematic
     - signoff run
   * - Ripple, 50 uA
     - 25 mV, stretch 10 mV
     - 5.1 mV
     - 13.4 mV (ff_hot, 2.5 V)
     - schematic
     - signoff run
   * - Ripple, 50 uA
     - 25 mV
     - 4.2 mV
     - 
     - extracted
     - make tran-extracted
   * - Start-up to 2 %, 50 uA
     - 20 us
     - 9.8 us
     - 16.5 us (ff_hot, 2.5 V)
     - schematic
     - signoff run
   * - Most negative output in a start-up, 0 and 50 uA, 2.5 to 3.6 V
     - -5.15 V
     - -5.003 V
     - -5.062 V (ss_cold, 2.5 V, no load)
     - schematic
     - signoff run
   * - Start-up to 2 %, 50 uA
     - 20 us
     - 9.3 us
     - 
     - extracted
     - make tran-extracted
   * - Load-step undershoot, 5 to 50 uA
     - 300 mV
     - 52.5 mV (3.6 V)
     - 81.3 mV (tt, 2.5 V)
     - schematic
     - signoff run
   * - Load-step recovery into 150 mV
     - 10 us
     - 0 us
     - 0 us
     - schematic
     - signoff run
   * - Line step, 0.3 V in 1 us and back, 50 uA
     - 150 mV
     - 23.0 mV (3.3 to 3.6 V)
     - 26.9 mV (ss_cold, 2.5 to 2.8 V)
     - schematic
     - signoff run
   * - Clock gap of 0.9 us with EN high, 50 uA
     - 150 mV
     - 128.2 mV
     - 141.6 mV (ss_cold)
     - schematic
     - signoff run
   * - Loop phase margin, 0 and 50 uA
     - at least 45 deg
     - 80.85 deg at 227 kHz, 77.20 deg at 287 kHz
     - 69.95 deg (ss_cold, 50 uA)
     - schematic
     - signoff run
   * - Efficiency, 50 uA, 2.5 to 3.6 V
     - at least 20 %
     - 23.3 %
     - 20.55 % (ff_hot, 3.6 V)
     - schematic
     - signoff run
   * - Efficiency, 50 uA, 2.5 V (stretch)
     - at least 35 %
     - 32.2 %
     - 
     - schematic
     - signoff run
   * - Efficiency, 50 uA, 3.3 V
     - at least 20 %
     - 21.9 %
     - 
     - extracted
     - make tran-extracted
   * - Supply current, no load, 3.3 V
     - 250 uA
     - 166.0 uA
     - 
     - schematic
     - signoff run
   * - Gate voltage, 3.6 V, -40 and 125 C
     - 5.5 V
     - 5.09 V
     - 5.15 V (ss_cold, 125 C)
     - schematic
     - signoff run
   * - Gate voltage in every mode, EN low at least 10 us before each rise: start-up and disable at 2.5 and 3.6 V, line step, clock gap
     - 5.5 V
     - 5.09 V
     - 5.24 V (ss_cold, clock gap)
     - schematic
     - signoff run
   * - Drain and junction voltage, 3.6 V, -40 and 125 C
     - 10.5 V
     - 8.60 V
     - 8.66 V (ss_cold, 125 C)
     - schematic
     - signoff run
   * - Drain and junction voltage in every mode
     - 10.5 V
     - 8.30 V
     - 8.62 V (ss_cold, 3.6 V, no load)
     - schematic
     - signoff run
   * - p-well and deep n-well reverse voltage, 3.6 V
     - 10.5 V
     - 5.11 V
     - 5.17 V (ss_cold, 125 C)
     - schematic
     - signoff run
   * - p-well and deep n-well reverse voltage in every mode
     - 10.5 V
     - 5.11 V
     - 5.23 V (ss_cold, clock gap)
     - schematic
     - signoff run
   * - Restart after EN low 10 us, no load, 2.5 and 3.6 V, -40 and 125 C: most negative output
     - -5.15 V
     - -5.020 V (3.6 V, 125 C)
     - -5.184 V (ss, 2.5 V, 125 C), missed; -5.059 V at 3.6 V
     - schematic
     - signoff run
   * - Restart after EN low 10 us: output error at the end
     - 150 mV
     - 1.1 mV (3.6 V, 125 C)
     - 29.4 mV (tt, 2.5 V, 125 C)
     - schematic
     - signoff run
   * - Restart after EN low 10 us: time to 2 %
     - 20 us
     - 9.7 us (3.6 V, 125 C)
     - 16.2 us (ff, 2.5 V, 125 C)
     - schematic
     - signoff run
   * - Restart after EN low 10 us: gate voltage
     - 5.5 V
     - 5.04 V (3.6 V, 125 C)
     - 5.27 V (ss, 2.5 V, 125 C); 5.15 V at 3.6 V
     - schematic
     - signoff run
   * - Restart after EN low 420 ns, 3.6 V, no load, below the minimum: most negative output and gate voltage
     - -5.15 V, 5.5 V
     - -5.226 V, 5.30 V (125 C); the -40 C run stops
     - -5.336 V (ss, 125 C), 5.54 V (ss, -40 C), missed
     - schematic
     - signoff run
   * - Junction forward bias
     - 0.2 V
     - 0.73 V
     - 0.88 V (ff_hot, -40 C, 3.6 V)
     - schematic
     - signoff run
   * - Junction forward bias, 3.3 V
     - 0.2 V
     - 0.75 V
     - 
     - extracted
     - make tran-extracted
   * - Model against transistors, 50 uA
     - 50 mV
     - 3.5 mV
     - 0.9 mV at ss_cold
     - model and schematic
     - signoff run
   * - Model alone, 50 uA
     - -5.15 to -4.85 V
     - -4.990 V
     - -5.015 V (ff_hot)
     - model
     - signoff run
   * - Output over 2 ms of random EN, 3.3 V, 50 uA
     - 
     - -4.990 V to +12.2 mV
     - 
     - model
     - make model-records
   * - Output over a VDD ramp from 2.5 to 3.6 V
     - 150 mV
     - 40.6 mV from -5.0 V at most
     - 
     - model
     - make model-records
   * - Control logic: bench failures, unknown outputs
     - 0, 0
     - 0, 0
     - 
     - logic
     - signoff run
   * - Control logic: setup and hold slack, route violations
     - 0 ns, 0 ns, 0
     - 19.1 ns, 0.12 ns, 0
     - 
     - flow
     - signoff run

Two figures are missed: the junction forward bias, and the efficiency at 3.6 V with the pump core drawn and extracted, which is below 20 % although the schematic meets it. The forward bias stays within 0.10 V in regulation but reaches 0.56 to 0.88 V at the release of the pump, in the first large transfers and in the disable, on the stage wells and the drivers' gate-restore devices. The forward bias follows the pump current, because each transfer takes the flying node below the stage output by the current times 1.67 kOhm before the well's select device conducts. ``make wells`` shows it on the pump core at a held VPUMP of 1.85 V (tt, 27 C).

.. list-table::
   :header-rows: 1

   * - Pump current
     - VOUT
     - Forward bias
   * - 50 uA
     - -5.223 V
     - 0.097 V
   * - 100 uA
     - -4.943 V
     - 0.131 V
   * - 150 uA
     - -4.690 V
     - 0.199 V
   * - 200 uA
     - -4.444 V
     - 0.262 V
   * - 300 uA
     - -3.913 V
     - 0.389 V

From the release until VOUT passes about -4 V the pump draws close to 1 mA, because the drivers need VPUMP of at least about 1.5 V to switch while the output starts at 0 V, so the start-up does not stay within 0.2 V with the present drivers and well selects. The design failures log gives the analysis and the attempts.

With EN low for at least 10 us before it rises, the soft-start ramp keeps every start-up and restart at the specification's corners inside -5.15 V (at most -5.062 V in the tran bench, ss_cold, 2.5 V, no load), so the stage-1 idle ties see at most 5.23 V gate to drain in the tran bench at 2.5 V. The restart bench runs ss at 125 C as well, and there, at 2.5 V with no load, the first start reaches -5.186 V and the restart -5.184 V (listed). The clock gap has the least room of the new rows: the output drifts by the load current over 350 pF while the clock is stopped, 141.6 mV at ss_cold against 150 mV. The clock-loss run outside CI is open (see the README and the pending list).

Typical performance
-------------------

The plots are made by ``make plots`` from runs of the tran, loadstep and loop benches on the schematic, and each names its run in its caption. doc/plots.py draws them from the run folders under build/plots.

.. figure:: startup.png

   Start-up, regulation and disable at tt, 3.3 V, 50 uA (``make plot-startup``).

.. figure:: loadstep.png

   Load step from 5 to 50 uA at tt, 3.3 V (``make plot-loadstep``).

.. figure:: efficiency.png

   Efficiency at 50 uA against VDD at the three corners (``make plot-efficiency``).

.. figure:: loop_gain.png

   Loop gain from the injected tones at tt and ff_hot with 0 and 50 uA, and at ss_cold with 50 uA (``make plot-loop``).

Real-number model
-----------------

model/negpump.sv models the pump and its loop, stepped at each clock half period: VPUMP from the pass current and the reservoir, VOUT from -3 VPUMP through the pump's output resistance into the output capacitance and the rail, the amplifier as gain, zero, poles, offset and output limits, the soft-start ramp of SS with its kick, the pulldown's release and RUN from EN and the clock. It leaves out the missing-edge hold of the pass device and the pass current's limit before GO, so it is not used for clock gaps or for the first microseconds of a start-up. While RUN is low its SS follows FB at once, so it does not show the overshoot of a restart sooner than the minimum EN-low time either. The ``model`` bench characterises the blocks at its own corner (pass-device current against gate voltage, pump gain and output resistance at a held VPUMP, amplifier gain and bandwidth, divider ratio, soft-start rate and kick, overhead current), writes the parameters, runs the model in Icarus and the transistor transient at 50 uA, and prints the difference of their outputs in the tran bench's window.

``make model-records`` runs two records too long for transistors on the model with its default (typical) parameters. Over 2 ms of EN toggled at random intervals from seed 7 at 3.3 V and 50 uA, 30 of the 42 enabled stretches reached the 150 mV band, each within 16.4 to 16.5 us (the other twelve were shorter than that), VPUMP stayed below 1.87 V and VOUT between -4.990 V and +12.2 mV. The model's default ramp (0.095 V/us at SS) is slower than the one characterised at tt, 3.3 V, so these stretches are longer than the transistors' start-up. With VDD ramped from 2.5 to 3.6 V over 1 ms, VOUT stayed between -4.991 and -4.959 V, at most 40.6 mV from -5.0 V.

Control logic
-------------

rtl/negpump_ctrl.sv runs from VCCD on sky130hd cells. It synchronises an enable request to the clock, drives EN, and raises READY 257 clocks after EN, longer than the start-up limit; READY and EN fall at once when the request falls. tb/ holds a self-checking bench around the model and a reset test that fails on any unknown output, and flow/ctrl takes the block through the stock OpenROAD flow on sky130hd at the slow and fast corners with a 5 % derate.

Layout
------

The pump core (three drivers and three stages) is drawn by layout/pumpcore.tcl with Magic's device generators: 705 by 383 um. Each stage sits in its own deep n-well at GND with an n-well ring, with one isolated p-well per switch and its well-select pair, the two halves mirrored, and the flying and coupling MIMs beside the switches they serve. Its own configuration (signoff/pumpcore.toml) runs Magic's and the kit's KLayout DRC, LVS with netgen, Magic's extraction and a held-VPUMP row at three corners.

.. figure:: pumpcore_layout.png

   Pump core layout (``make layout-png``).

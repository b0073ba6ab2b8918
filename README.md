# negpump

negpump is a regulated -5.0 V negative charge pump for the erase and verify rails of an embedded flash array, built at transistor level on the SKY130 PDK. It runs from a 2.5 to 3.6 V supply, delivers 0 to 50 uA into a 200 pF rail and covers -40 to 125 C. A PMOS pass device regulates the pump supply VPUMP near 1.9 V, and a three-stage cross-coupled pump with capacitively coupled gate drive multiplies it by -3 at 10 MHz. Every device is a g5v0d10v5 transistor, a cap_mim_m3_1 capacitor or a res_high_po resistor, and every pump switch sits in an isolated p-well inside a deep n-well at GND.

```
 CLK, EN (VCCD) -> lvlshift -> clkgen -> PA PB S1 S2 -> driver x3 -> stage1 -> stage2 -> stage3 -> VOUT (150 pF on chip, 200 pF rail)
                                 ^ GO     | GAP              | VPUMP feeds drivers and bottom plates
 VDD -> passdev -> VPUMP (300 pF, clamp 2.2 V) -------------+
          ^ PG                                        pulldown: holds VOUT and every stage node at GND
 erroramp <- FB, SS <- divider: VREF - 1 unit - J - 5 units - FB - 25 units - VOUT    until VPUMP passes 1.8 V (against VREF), then latches GO
```

RUN is EN and a clock edge seen within about 1.5 us. While RUN is low the pass device is off, VPUMP is discharged, the soft-start reference SS (the amplifier's other input, 2.6 pF) follows FB, and the pulldown holds VOUT and the stage nodes at GND. When RUN rises, SS is kicked about 80 mV below FB and then ramps towards GND at a constant current, ending in an exponential, so the target moves at 0.4 to 1.2 V/us and slows down before it arrives. VPUMP charges with both bottom plates of every stage following it, so the flying capacitors precharge. Once VPUMP passes 1.8 V, compared with VREF, the pulldown lets go of the rail and latches GO, and only then do the phases start. About 200 ns after a missing clock edge GAP holds the pass device's gate at VDD until the next edge, so a clock gap does not wind the loop up. At disable the phases stop with both bottom plates high, the pulldown pulls the rail up, the stage ties take every node to GND, and the amplifier's Miller capacitor is tied to its balanced level. EN must stay low while VDD is below 2.5 V and for at least 10 us before each rise, after a disable and at power-up, because a restart sooner than that finds FB below its idle level and overshoots. The amplifier is folded so that its Miller-wrapped output driver is a PMOS at VDD and PG follows a step on VDD. A 0.4 pF MIM across the divider's lower leg puts the loop's phase lead at its crossover.

The datasheet, doc/datasheet.rst, gives the pins, the operating modes, the departures from the reference design, every figure against its limit and the main curves.

The control logic (rtl/negpump_ctrl.sv, 1.8 V, sky130hd) synchronises an enable request, drives EN and raises READY 257 clocks later. The real-number model (model/negpump.sv) is characterised from the blocks at each corner by the `model` bench.

## Results

Figures marked *schematic* come from the whole signoff run of `.ci/run` in a fresh clone on 8 cores (leaf cells netlisted from xschem, estimated wire loads); figures marked *extracted* from `make tran-extracted`, the tran bench at tt, 3.3 V, 50 uA on the drawn pump core extracted by Magic with its p-well diodes put back. The typical value is at tt, 3.3 V, 27 C and 50 uA unless the row names another point. The worst is over every point that the row names at tt, ss_cold (ss, 2.5 V, -40 C, low resistors and MIM) and ff_hot (ff, 3.6 V, 125 C, high resistors and MIM).

| Figure | Limit | tt, schematic | tt, extracted | Worst, schematic, where | Status |
|---|---|---|---|---|---|
| Output voltage, 50 uA | -5.15 to -4.85 V | -4.994 V | -4.991 V | -4.990 V, ss_cold 2.5 V | met |
| Output error, 0 to 50 uA, 2.5 to 3.6 V | 150 mV | 6.2 mV | 8.6 mV | 12.9 mV, tt 2.5 V no load | met |
| Offset of amplifier and divider, 40 samples | 150 mV | | | 28.5 mV, sample 25 | met |
| Output error and offset together (goal) | 150 mV | | | 41.4 mV | met |
| Ripple, 50 uA | 25 mV (stretch 10 mV) | 5.1 mV | 4.2 mV | 13.4 mV, ff_hot 2.5 V | met, stretch missed |
| Start-up to 2 %, 50 uA | 20 us | 9.8 us | 9.3 us | 16.5 us, ff_hot 2.5 V | met |
| Most negative output in a start-up, 0 and 50 uA, 2.5 to 3.6 V | -5.15 V | -5.003 V | | -5.062 V, ss_cold 2.5 V no load | met |
| Load-step undershoot, 5 to 50 uA | 300 mV | 52.5 mV (3.6 V) | | 81.3 mV, tt 2.5 V | met |
| Load-step recovery | 10 us | 0 us (3.6 V) | | 0 us | met |
| Line step, 0.3 V in 1 us and back, 50 uA | 150 mV | 23.0 mV | | 26.9 mV, ss_cold | met |
| Clock gap of 0.9 us, 50 uA | 150 mV | 128.2 mV | | 141.6 mV, ss_cold | met |
| Loop phase margin, 0 and 50 uA | 45 deg | 80.85 / 77.20 deg | | 69.95 deg, ss_cold 50 uA | met |
| Efficiency, 50 uA | 20 % (stretch 35 % at 2.5 V) | 23.3 % | 21.9 % | 20.55 %, ff_hot 3.6 V; 32.2 % at tt 2.5 V | met on the schematic; missed at 3.6 V on the extracted core (listed); stretch missed |
| Supply current, no load, 3.3 V | 250 uA | 166.0 uA | | | met |
| Gate voltage, 3.6 V, both temperature ends | 5.5 V | 5.09 V (3.6 V) | | 5.15 V, ss_cold 125 C | met |
| Drain and junction voltage, 3.6 V | 10.5 V | 8.60 V (3.6 V) | | 8.66 V, ss_cold 125 C | met |
| p-well and deep n-well reverse voltage, 3.6 V | 10.5 V | 5.11 V (3.6 V) | | 5.17 V, ss_cold 125 C | met |
| Gate voltage in every mode, EN low at least 10 us before each rise: start-up, disable, line step, clock gap, 2.5 and 3.6 V | 5.5 V | 5.09 V | 5.10 V | 5.24 V, ss_cold clock gap | met |
| Drain and p-well voltage in every mode | 10.5 V | 8.30 / 5.11 V | | 8.62 / 5.23 V, ss_cold | met |
| Restart after EN low 10 us, no load, 2.5 and 3.6 V, -40 and 125 C: most negative output | -5.15 V | -5.020 V (3.6 V, 125 C) | | -5.184 V, ss 2.5 V 125 C; -5.059 V at 3.6 V | missed at ss, 2.5 V, 125 C (listed) |
| Restart after EN low 10 us: output error, time to 2 %, gate voltage | 150 mV, 20 us, 5.5 V | 1.1 mV, 9.7 us, 5.04 V (3.6 V, 125 C) | | 29.4 mV, tt 2.5 V 125 C; 16.2 us, ff 2.5 V 125 C; 5.27 V, ss 2.5 V 125 C | met |
| Restart after EN low 420 ns, below the minimum, 3.6 V, no load: most negative output, gate voltage | -5.15 V, 5.5 V | -5.226 V, 5.30 V (125 C); the -40 C run stops | | -5.336 V, ss 125 C; 5.54 V, ss -40 C | missed, recorded (listed) |
| Junction forward bias | 0.2 V | 0.73 V | 0.75 V | 0.88 V, ff_hot -40 C 3.6 V | missed |
| Model against transistors, 50 uA | 50 mV | 3.5 mV (model -4.990 V, transistors -4.994 V) | | 3.5 mV, tt (0.9 mV at ss_cold) | met |
| Model alone, 50 uA | -5.15 to -4.85 V | -4.990 V | | -5.015 V, ff_hot | met |
| Control logic: bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| Control logic: setup and hold slack, route violations | 0 ns, 0 ns, 0 | 19.1 ns, 0.12 ns, 0 | | | met |

The project's own trip-point row (the DC regulation point of amplifier, divider and pass device without mismatch) is 2.9 mV at tt and 3.4 mV at worst (ff_hot) against its 30 mV budget. signoff/pending lists what is open, doc/failures.rst gives the causes found, doc/corners.rst the runs beyond the three corners, and doc/datasheet.rst the full table with the plots.

Two rows are missed: the junction forward bias, and the efficiency at 3.6 V with the pump core drawn and extracted. The forward bias is at most 0.10 V in regulation but 0.56 to 0.88 V at three moments: the release of the pump, the first large transfers, and the disable. Eight attempts are in the failures log, with `make wells`, which shows the forward bias growing with the pump current (0.10 V at 50 uA, 0.20 V at 150 uA), and an analysis of why the start-up transfers, which draw close to 1 mA, exceed it. The clock gap is the row with the least room (8.4 mV at ss_cold), since the output drifts by the load current over 350 pF while the clock is stopped; on the schematic the efficiency at 3.6 V is met by 0.55 %. Of the project's own rows, the restart after 10 us of EN low misses the band at ss, 2.5 V, 125 C with no load (-5.184 V, as the first start of the same run), and the two restart rows at 420 ns, shorter than the minimum, are recorded as failing.

The pump core is drawn (layout/pumpcore.tcl, 705 by 383 um, doc/pumpcore_layout.png) and passes its own sign-off (`signoff run signoff/pumpcore.toml`: DRC in Magic and the kit's KLayout deck, LVS with netgen, Magic's extraction, its held-VPUMP row at three corners, and a planted missing well tie caught by LVS). The benches of the whole circuit still simulate the schematic core. With the core's wells brought out as ports, sign-off can simulate the extraction. That whole run, made on the previous circuit, missed the efficiency row at 3.6 V (18.92 % at tt), so it is not on the main line. The present circuit's extracted core misses the efficiency row at 3.6 V as well. Both are listed, and the failures log gives the figures of the previous circuit's run.

The clock-loss run outside CI (`make clockloss`, clock stopped 5 us at tt, 3.6 V, no load) does not come back cleanly. The clock returns 3 us after RUN fell, sooner than the 10 us that a restart needs, so the return overshoots to -5.144 V at -40 C and -5.222 V at 125 C. As RUN falls, an internal node of the clock generator's phase stack (kb2, left floating while GO is low) is kicked above VDD, and the NMOS below it sees 6.69 V (-40 C) and 6.13 V (125 C) of gate voltage. Both are listed, and the second is not yet analysed. The 0.9 us clock gap, which the clock-gap row covers, is met at every corner.

In a fresh clone with an empty HOME, `.ci/run` on the commit that added the restart bench took 4,149 s for `make check` on 8 cores, with nothing else running, and exited 0. The pump core's own sign-off passed (SIGNOFF PASS). For negpump the spec rows took 3,391 s and met 37 of 41, with junctions_reversed, restart_peak (ss, 2.5 V, 125 C) and the two 420 ns restart rows open, and the planted faults took 637 s: the divider, pair-length and logic faults were caught, and the pass-device fault was not (listed). The verdict was SIGNOFF OPEN. The restart run at ff, -40 C with EN low 420 ns ran into its time-out, then 25 minutes and now 15, and was the last spec run to end. The figures in the tables are from that run; the commit after it lowered that time-out and brought the documents to the run's figures.

![pump core layout](doc/pumpcore_layout.png)

## Running

    make tran            # netlists from xschem, then the transient bench at tt and 50 uA
    make check           # the project's own tests, the layout, then both signoff runs
    make layout          # the pump core's layout, its LVS reference and its extraction
    make layout-png      # doc/pumpcore_layout.png
    make tran-extracted  # outside CI: tran at tt on the extracted core
    make corners         # outside CI: slow and hot, fast and cold, passives against transistors
    make entoggle        # outside CI: EN toggled every 20 us at 3.6 V
    make clockloss       # outside CI: clock stopped 5 us with EN high, 3.6 V, -40 and 125 C
    make powerup         # outside CI: VDD ramped from 0 with EN low, tt and ss at 3.6 V, 0 and 50 uA
    make model-records   # outside CI: 2 ms of random EN and a slow VDD ramp on the model
    make wells           # outside CI: p-well forward bias of the pump core against a steady pump current
    make plots           # outside CI: the datasheet's plots from runs under build/plots (needs matplotlib, which it installs)

The project needs the `signoff` tool on the PATH, with ngspice 45, xschem, Magic, netgen, KLayout, Icarus, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`. The make targets install the Python packages that the measurement scripts and their tests use (numpy, pytest) where they are missing. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lvlshift, clkgen, driver, stage, passdev, erroramp, divider, pulldown |
| spice/ | pumpcore (three drivers and three stages) and negpump, the top level |
| benches/ | tran, restart, linestep, clockgap, loadstep, offset, loop, clockloss, entoggle, powerup, pumpcore and wells decks; stress.py and loop_margin.py read their results |
| benches/blocks/ | one bench for each leaf cell, run with `ngspice -b` from the project's root |
| layout/ | the Magic script that draws the pump core, its LVS reference, extraction and picture |
| model/ | the real-number model and the bench that characterises it |
| rtl/, tb/, flow/ | the control logic, its Icarus benches and its OpenROAD flow |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and their generator (plots.py), the design review table, the design failures log and the corners |

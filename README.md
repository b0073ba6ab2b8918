# negpump

negpump is a regulated -5.0 V negative charge pump for the erase and verify rails of an embedded flash array, built at transistor level on the SKY130 PDK. It runs from a 2.5 to 3.6 V supply, delivers 0 to 50 uA into a 200 pF rail and covers -40 to 125 C. A PMOS pass device regulates the pump supply VPUMP near 1.9 V, and a three-stage cross-coupled pump with capacitively coupled gate drive multiplies it by -3 at 10 MHz. Every device is a g5v0d10v5 transistor, a cap_mim_m3_1 capacitor or a res_high_po resistor, and every pump switch sits in an isolated p-well inside a deep n-well at GND.

```
 CLK, EN (VCCD) -> lvlshift -> clkgen -> PA PB S1 S2 -> driver x3 -> stage1 -> stage2 -> stage3 -> VOUT (100 pF on chip, 200 pF rail)
                                 ^ GO                       | VPUMP feeds drivers and bottom plates
 VDD -> passdev -> VPUMP (200 pF, clamp 2.3 V) -------------+
          ^ PG                                        pulldown: holds VOUT and every stage node at GND
 erroramp <- FB <- divider: VREF - R1a - J - R1b - FB - R2 - VOUT    until VPUMP is up, then gives GO
```

RUN is EN and a clock edge seen within about a microsecond. While RUN is low the pass device is off, VPUMP is discharged, J (the soft-start node) is held at GND, and the pulldown holds VOUT and the stage nodes at GND. When RUN rises, VPUMP charges with both bottom plates of every stage following it, so the flying capacitors precharge. Once VPUMP passes about 1.45 V (1.2 V at 125 C) the pulldown lets go of the rail and raises GO, and only then do the phases start. At disable the phases stop with both bottom plates high, the pulldown pulls the rail up, and the stage ties take every node to GND.

## Results

All figures are from the schematic (leaf cells netlisted from xschem, estimated wire loads, no layout extracted), from the whole signoff run of `make check` on 8 cores. The typical value is at tt, 3.3 V, 27 C and 50 uA unless the row names another point. The worst is over every point that the row names at tt, ss_cold (2.5 V, -40 C) and ff_hot (3.6 V, 125 C).

| Figure | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| Output voltage, 50 uA | -5.15 to -4.85 V | -5.050 V | -5.083 V, ss_cold | met |
| Output error, 0 to 50 uA, 2.5 to 3.6 V | 150 mV | 42 mV (3.6 V, 50 uA) | 248 mV, tt 2.5 V no load | missed |
| Offset of amplifier and divider, 40 samples | 150 mV | | 167.5 mV, sample 22 | missed |
| Ripple, 50 uA | 25 mV | 8.7 mV (3.6 V) | 49.6 mV, ss_cold 2.5 V | missed |
| Start-up to 2 %, 50 uA | 20 us | 12.8 us | 18.1 us, ss_cold 2.5 V | met |
| Load-step undershoot, 5 to 50 uA | 300 mV | 139 mV (3.6 V) | 575 mV, ss_cold 2.5 V | missed |
| Load-step recovery | 10 us | 1.9 us (2.5 V) | 2.9 us, ff_hot 3.6 V | met |
| Loop phase margin | 45 deg | | not measured (see below) | open |
| Efficiency, 50 uA | 20 % | 20.8 % (3.6 V), 35.2 % (2.5 V) | 18.9 %, ff_hot 3.6 V | missed |
| Supply current, no load, 3.3 V | 250 uA | 166.6 uA | | met |
| Gate voltage, 3.6 V, both temperature ends | 5.5 V | 5.20 V (3.6 V, 125 C) | 5.36 V, ss_cold 125 C | met |
| Drain and junction voltage | 10.5 V | 8.80 V (3.6 V, 125 C) | 8.94 V, ss_cold 125 C | met |
| p-well and deep n-well reverse voltage | 10.5 V | 5.26 V (3.6 V, 125 C) | 5.43 V, ss_cold 125 C | met |
| Junction forward bias | 0.2 V | 0.84 V (3.6 V, -40 C) | 0.84 V, ff_hot -40 C | missed |
| Model against transistors | 50 mV | | model not built | open |
| Control logic rows | | | logic not built | open |

The stretch figures are 35.2 % efficiency at 2.5 V (met, 35 %) and 8.7 to 49.6 mV of ripple (missed, 10 mV). signoff/pending lists every unmet row with its figure, and doc/failures.rst gives the causes found so far. The forward bias is 0.09 V in regulation and 0.06 V on the stage wells through the disable; the rest comes at the release of the pump (0.68 V on a stage well, 0.71 V on the drivers' switch-gate restore devices) and from those restore devices in the disable (0.72 V). The loop bench's tone magnitudes are not monotonic, so it gives no phase margin yet.

The clock-loss run (`make clockloss`, tt, 3.6 V, no load, clock held low for 5 us) drops RUN 1.30 us (-40 C) and 1.71 us (125 C) after the last edge and holds VOUT within 1.3 mV of GND until the clock returns. After the return VOUT reaches -5.13 V at -40 C but -5.39 V at 125 C, past the -5.15 V that the start-up allows, and the device figures are gate_v 5.45 V, drain_v 9.04 V, dnw_v 5.50 V and forward_v 0.85 V.

The whole run took 32 minutes on 8 cores (1,946 s for the specification rows). The longest single bench was a tran run at tt, 3.6 V, -40 C with no load: 456 s of CPU while seven other runs shared the machine, and 204 to 250 s when fewer did.

## Running

    make tran       # netlists from xschem, then the transient bench at tt and 50 uA
    make check      # the project's own tests, then the whole signoff run
    make clockloss  # outside CI: clock stopped 5 us with EN high, 3.6 V, -40 and 125 C

The project needs the `signoff` tool on the PATH, with ngspice 45, xschem and the SKY130 PDK under `$PDK_ROOT`. The make targets install the Python packages that the measurement scripts and their tests use (numpy, pytest) where they are missing. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lvlshift, clkgen, driver, stage, passdev, erroramp, divider, pulldown |
| spice/ | pumpcore (three drivers and three stages) and negpump, the top level |
| benches/ | tran, loadstep, offset, loop and clockloss decks; stress.py and loop_margin.py read their results |
| benches/blocks/ | one bench for each leaf cell, run with `ngspice -b` from the project's root |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures log |

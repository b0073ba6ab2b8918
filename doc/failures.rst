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

Forward-biased p-wells, three attempts
--------------------------------------

The row junctions_reversed (forward bias at most 0.2 V) is missed at every point of the whole signoff run, by 0.54 to 0.84 V. Three changes were tried, each measured with tran at tt and 50 uA.

1. Select pairs of 2/0.5 on every switch well and an estimated 50 fF of well capacitance: 0.72 V. In regulation the input-side wells lagged their node on each 1 V/ns bottom-plate edge by 0.51 V, because a select NMOS only conducts once the edge has passed a threshold.
2. Input-side selects of 8/0.5 and a 100 fF MIM from each input-side well to its flying node, so that the well rides the edge: 0.71 V overall, 0.09 V in regulation (0.53 V without the MIM in the single-stage bench, 0.10 V with it). The rest sits at the release of the pump and in the disable, on the drivers' gate restore devices, whose gate node is left below the stage output.
3. NMOS ties from every switch gate to its stage output, gated by HOLD: 0.26 V in the disable, still 0.71 V at the release, and gate_v rose to 6.7 V, because in the stage-1 driver HOLD sits at VOUT while the input-switch gate reaches +1.9 V. This was taken back.

The open cause is the switch-gate nodes of the drivers, which float between restore pulses and fall behind the stage output when it moves fast, at the release and in the disable. A fix must give them a defined level in those two moments with a gate drive referred to each stage, not to VOUT.

Driver bench stops at VPUMP 1.2 V
---------------------------------

The driver bench at a held VPUMP of 1.2 V stops at 4.6 ns with a timestep too small at pa_n, the output of the first inverter, at the first PA edge; the same bench at 1.9 V runs. The input phases are at VDD levels into inverters on VPUMP, so the PMOS gate sits 2.1 V above its source. In the whole circuit the phases start only once the pulldown's GO is up, at VPUMP of about 1.45 V at 27 C but about 1.2 V at 125 C, and every tran run of the signoff run, 125 C included, completed. The cause in the device model is not found, and the low-VPUMP figures are listed as open.

Loop gain by tones reads no margin
----------------------------------

The loop bench's tone magnitudes are not monotonic (at tt and 50 uA: 3.19 at 100 kHz, 0.14 at 150 kHz, 0.76 at 250 kHz), so the phase margin it prints (-14 to -44 deg) is not a margin, and both ss_cold runs stop with a timestep too small at stage 3's output-switch well at 4.6 us. The same transient without tones regulates with 9 mV of ripple at tt. The window (15 to 35 us) may start before the soft start has settled, and six 3 mV tones may be too large for the pump's small-signal range; neither has been checked. The row is listed as not measured.

Output error at 2.5 V
---------------------

At 2.5 V the output settles 0.19 to 0.25 V below -5.0 V at tt, with 28 to 50 mV of ripple, while at 3.3 and 3.6 V it is within 84 mV. In the regulation window of the tt runs with no load, FB sits at -45 mV with PG at 1.40 V (mid-range) at 2.5 V, and at -15 mV with PG at 2.51 V at 3.6 V. The amplifier therefore leaves a systematic input error of 15 mV (79 mV at the output through the divider) even at 3.6 V, and three times that at 2.5 V, so its gain or its systematic offset at low supply is the first suspect; a low-frequency limit cycle (see the loop entry) is the second.

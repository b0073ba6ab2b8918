Design review
=============

The findings of the plan's design review, as the project tracks them. No row has been run on the whole circuit yet, because the top level has not been simulated.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Input-side switch gate swing too small with a VPUMP coupler
     - serious
     - input-side couplers from a local bootstrap near 2 VPUMP, restored to the stage output
     - driver bench (on and off VGS of every switch); not yet run
   * - DR-2
     - Loop phase margin of 3 to 20 deg with a dominant Miller pole
     - serious
     - zero resistor in series with the Miller capacitor, crossover at 150 kHz or above
     - row loop_phase_margin; not yet run
   * - DR-3
     - Load-step undershoot of 350 to 700 mV
     - serious
     - faster crossover and 100 pF of output MIM
     - rows undershoot and recovery; not yet run
   * - DR-4
     - VOUT stalls at ss_cold, 2.5 V, 50 uA
     - serious
     - pass device at most 0.3 V drop at 300 uA, 200 pF reservoir on VPUMP
     - rows function, vout_error, startup at ss_cold; not yet run
   * - DR-5
     - Start-up overshoot toward -10 V with a saturated amplifier
     - serious
     - soft start on J, limited amplifier output range, VPUMP clamp below 2.4 V
     - rows startup, vout_error and the rating rows; not yet run
   * - DR-6
     - Efficiency budget left out bottom-plate and pre-driver charge
     - serious
     - one 110 uA overhead figure, pre-drivers on VPUMP
     - rows efficiency and noload_current; not yet run
   * - DR-7
     - A switch in the divider path cannot turn on at ss_cold
     - serious
     - no switch in the divider current path, J only held at GND while EN is low
     - rows vout_error and vout_offset; not yet run
   * - DR-8
     - Forward-biased p-wells during start-up at 125 C
     - moderate
     - soft start, each p-well at the lower terminal, row junctions_reversed
     - row junctions_reversed; not yet run
   * - DR-9
     - Load lifts VOUT above GND while EN is low
     - moderate
     - pulldown NMOS from VOUT to GND, on while EN is low
     - row junctions_reversed at 50 uA; not yet run
   * - DR-10
     - VPUMP charges to VDD while the clock is lost
     - moderate
     - VPUMP clamp below 2.4 V
     - clock stopped for 5 us at 3.6 V, outside CI; not yet run

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - Pulldown gate oxide above 5.5 V at disable
     - the pulldown schematic clamps its gate to VOUT through a diode stack; not simulated, and tran does not yet report the disable interval
   * - Overshoot after a lost clock
     - the clock generator schematic has a clock-loss timer feeding RUN; not simulated
   * - P-well forward bias at disable
     - open, no fix in the design yet
   * - Signed error figures
     - handled, because every bench prints magnitudes

* run at {process}, {vdd} V, {temp} C, res low, cap low
.param MC_MM_SWITCH=0
.option seed=1
.temp {temp}
.param vdd={vdd}
.param vccd=1.6
.param vref=1.2
.param iload={iload}
.include cells.spice
.end

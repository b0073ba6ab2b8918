* negpump pump core: three drivers and three stages in series

.subckt pumpcore PA PB S1 S2 VPUMP HOLD VOUT GND

xd1 PA PB S1 S2 VPUMP n1 ba1 bb1 goa1 gob1 gia1 gib1 GND driver
xs1 GND n1 ba1 bb1 goa1 gob1 gia1 gib1 HOLD GND stage

xd2 PA PB S1 S2 VPUMP n2 ba2 bb2 goa2 gob2 gia2 gib2 GND driver
xs2 n1 n2 ba2 bb2 goa2 gob2 gia2 gib2 HOLD GND stage

xd3 PA PB S1 S2 VPUMP VOUT ba3 bb3 goa3 gob3 gia3 gib3 GND driver
xs3 n2 VOUT ba3 bb3 goa3 gob3 gia3 gib3 HOLD GND stage

.ends pumpcore

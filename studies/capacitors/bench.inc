* Both cells as the netlister writes them, each plate pair driven by 1 V AC
.include ../../build/spice/cap_couple.spice
.include ../../build/spice/cap_decouple.spice

Vcouple a 0 dc 0 ac 1
Xcouple a 0 cap_couple
Vdecouple ct 0 dc 0 ac 1
Xdecouple ct 0 cap_decouple

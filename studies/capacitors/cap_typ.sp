capacitor cells at cap_typ
.lib cornerCAP.lib cap_typ
.include bench.inc

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_couple = -imag(i(vcouple))/(2*pi*frequency)
let c_decouple = -imag(i(vdecouple))/(2*pi*frequency)
echo "corner cap_typ couple_f $&c_couple decouple_f $&c_decouple"
.endc
.end

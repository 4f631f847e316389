resistor network named like the macro, for the device noise grouping
.subckt pair a
rleft a 0 2k
rright a 0 3k
.ends
.subckt core a
xpair a pair
xbank a bank
.ends
.subckt bank a
rsw a 0 5k
.ends
.subckt coils a
rser a 0 4k
.ends
.subckt analog a
xcore a core
.ends
vin in 0 dc 0 ac 1
rtune in out 1k noisy=0
xdut out analog
xcoil out coils
rload out 0 10k
.control
set num_threads=1
set filetype=ascii
noise v(out) vin lin 2 1e6 5e9 1
setplot noise1
write noise_devices.txt
.endc
.end

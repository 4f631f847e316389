hinco core: differential capacitance across the tank pins at 5 ghz, codes 0 and 7, tune at its ends
* the tank pins sit at the awake centre tap, about 0.9 vdd, with a differential drive of +-0.5

.param code=0
vdd vdd 0 {vdd}
vcd0 code0 0 {vdd*code}
vcd1 code1 0 {vdd*code}
vcd2 code2 0 {vdd*code}
vtune vtune 0 1.0

vp tank_p 0 dc {0.9*vdd} ac 0.5
vn tank_n 0 dc {0.9*vdd} ac 0.5 180
xdut tank_p tank_n vtune code0 code1 code2 vdd 0 hinco_core

.ac lin 1 5e9 5e9

.control
set num_threads=1
save i(vp) i(vn)
run
let c0 = imag(-i(vp) + i(vn)) / 2 / (2 * pi * 5e9) * 1e15
let g0 = real(-i(vp) + i(vn)) / 2 * 1e3
echo "c_dm_code0_ff = $&c0"
echo "g_dm_code0_ms = $&g0"
alterparam code=1
reset
alter vtune dc = 0.2
run
let c7 = imag(-i(vp) + i(vn)) / 2 / (2 * pi * 5e9) * 1e15
echo "c_dm_code7_ff = $&c7"
.endc
.end

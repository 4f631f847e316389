hinco analog: fixed differential capacitance across the coil pins at 5 ghz, codes 0 and 7, tune at its ends
* the tank pins sit at the awake centre tap, about 0.9 vdd, with a differential drive of +-0.5
.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param code=0
vdd vdd 0 {vdd}
vload load 0 {vdd}
vcd0 code0 0 {vdd*code}
vcd1 code1 0 {vdd*code}
vcd2 code2 0 {vdd*code}
vtune vtune 0 1.0

* buffer awake and enabled, kick low
vbuf_pd buf_pd 0 0
vbuf_en buf_en 0 {vdd}
vkick kick 0 0

* ct is held at the tank pins' dc level, as the coils hold it, and is an ac ground as the coils' centre is in
* differential mode. The header is off, so the source fights nothing.
vcore_pd core_pd 0 {vdd}
vct ct 0 {0.9*vdd}

vp tank_p 0 dc {0.9*vdd} ac 0.5
vn tank_n 0 dc {0.9*vdd} ac 0.5 180
xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog

* one divider input on each output, on its own supply
xdiv_p out_p div_p load 0 hinco_tspc_div2
xdiv_n out_n div_n load 0 hinco_tspc_div2

.ac lin 1 5e9 5e9

.control
set num_threads=1
save i(vp) i(vn)
run
let c0 = imag(-i(vp) + i(vn)) / 2 / (2 * pi * 5e9) * 1e15
echo "c_dm_code0_ff = $&c0"
alterparam code=1
reset
alter vtune dc = 0.2
run
let c7 = imag(-i(vp) + i(vn)) / 2 / (2 * pi * 5e9) * 1e15
echo "c_dm_code7_ff = $&c7"
.endc
.end

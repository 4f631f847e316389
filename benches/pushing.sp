hinco pushing: code 4, tune 0.6 v, supply 50 mv either side of the corner's
.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param dv=-0.05

vdd vdd 0 {vdd+dv}
vload vload 0 {vdd}
vpin vpin 0 {vdd+dv}

* control pins from kit inverters, the macro held awake at code 4
vhi hi 0 {vdd+dv}
vlo lo 0 0
xipd core_pd hi vpin 0 sg13g2_inv_1
xibp buf_pd hi vpin 0 sg13g2_inv_1
xibe buf_en lo vpin 0 sg13g2_inv_1
* the macro's own kick starts the oscillation from the awake operating point
vki kick_in 0 pwl(0 {vdd+dv} 0.3n {vdd+dv} 0.35n 0)
xik kick kick_in vpin 0 sg13g2_inv_1
xic0 code0 hi vpin 0 sg13g2_inv_1
xic1 code1 hi vpin 0 sg13g2_inv_1
xic2 code2 lo vpin 0 sg13g2_inv_1
vtune tune_src 0 0.6
rtune tune_src vtune 1k

xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog
xcoil tank_p tank_n ct hinco_coils
xldp out_p div_p vload 0 hinco_tspc_div2
xldn out_n div_n vload 0 hinco_tspc_div2


.control
set num_threads=1
save tank_p tank_n ct
tran 2p 15n 8n
let vd = v(tank_p) - v(tank_n)
meas tran low_first when vd=0 rise=1 td=10n
meas tran low_last when vd=0 rise=21 td=10n
meas tran ct_low avg v(ct) from=10n to=15n
let f_low = 20 / (low_last - low_first)
set f_low = "$&f_low"
set ct_low = "$&ct_low"
alterparam dv=0.05
reset
tran 2p 15n 8n
let vd = v(tank_p) - v(tank_n)
meas tran high_first when vd=0 rise=1 td=10n
meas tran high_last when vd=0 rise=21 td=10n
let f_high = 20 / (high_last - high_first)
meas tran ct_high avg v(ct) from=10n to=15n
let kpush = (f_high - $f_low) / 0.1 / 1e6
let ct_gain = (ct_high - $ct_low) / 0.1
echo "kpush_mhz_per_v = $&kpush"
echo "ct_per_vdd = $&ct_gain"
.endc
.end

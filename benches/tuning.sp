hinco tuning: every code at tune 0.2 and 1.0 v, and code 4 at 0.6 v, each started by the kick from the awake operating point
.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param c0=0 c1=0 c2=0 vt=0.6

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* control pins from kit inverters, the macro held awake
vpdn pdn 0 {vdd}
vbe bein 0 0
vcd0 code0n 0 {vdd*(1-c0)}
vcd1 code1n 0 {vdd*(1-c1)}
vcd2 code2n 0 {vdd*(1-c2)}
xipd core_pd pdn vdd 0 sg13g2_inv_1
xibp buf_pd pdn vdd 0 sg13g2_inv_1
xibe buf_en bein vdd 0 sg13g2_inv_1
* the macro's own kick starts the oscillation from the awake operating point
vki kick_in 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
xik kick kick_in vdd 0 sg13g2_inv_1
xic0 code0 code0n vdd 0 sg13g2_inv_1
xic1 code1 code1n vdd 0 sg13g2_inv_1
xic2 code2 code2n vdd 0 sg13g2_inv_1
vtune tune_src 0 {vt}
rtune tune_src vtune 1k

xdut vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog
xcoil tank_p tank_n ct hinco_coils
xldp out_p div_p vload 0 hinco_tspc_div2
xldn out_n div_n vload 0 hinco_tspc_div2


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n
foreach c2 0 1
  foreach c1 0 1
    foreach c0 0 1
      let code = 4*$c2 + 2*$c1 + $c0
      set code = "$&code"
      alterparam c0=$c0
      alterparam c1=$c1
      alterparam c2=$c2
      foreach vt 0.2 1.0
        alterparam vt=$vt
        reset
        tran 2p 12n 7n
        wrdata tune_{$code}_{$vt}.txt v(tank_p) v(tank_n)
      end
    end
  end
end
alterparam c0=0
alterparam c1=0
alterparam c2=1
alterparam vt=0.6
reset
tran 2p 12n 7n
wrdata tune_4_0.6.txt v(tank_p) v(tank_n)
.endc
.end

hinco pdown: whole macro held in power-down, gate-level sequencer at transistor level, reference at 100 mhz
.include $ROOT/cells/hinco_top.sp
.include $ROOT/build/seq/hinco_seq_gates.sp
.include $ROOT/benches/loads/hinco_tspc_div2.sp

* 1 tohm across every net, because at ss and -40 c many power-down nets are held only by leakage far below gmin
* and the operating point does not converge (1e13 still fails); it adds about 1 na to i_pd_ua
.option rshunt=1e12

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vpin vpin 0 {vdd}

* reference keeps toggling: 100 mhz, 1 ns edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 4n 10n)
rref ref_src ref_clk 50

* pins from kit inverters on their own supply: reset pulse, en low, wait = 4, code 7
vrst rst_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vhi hi 0 {vdd}
vlo lo 0 0
xirst rst_n rst_in vpin 0 sg13g2_inv_1
xien en hi vpin 0 sg13g2_inv_1
xiw0 wait0 hi vpin 0 sg13g2_inv_1
xiw1 wait1 hi vpin 0 sg13g2_inv_1
xiw2 wait2 lo vpin 0 sg13g2_inv_1
xiw3 wait3 hi vpin 0 sg13g2_inv_1
xic0 code0 lo vpin 0 sg13g2_inv_1
xic1 code1 lo vpin 0 sg13g2_inv_1
xic2 code2 lo vpin 0 sg13g2_inv_1
vtune tune_src 0 0.6
rtune tune_src vtune 1k

xdut vdd 0 ref_clk rst_n en wait0 wait1 wait2 wait3 code0 code1 code2 vtune out_p out_n ready
+ tank_p tank_n ct hinco_top
xcoil tank_p tank_n ct hinco_coils
xldp out_p div_p vload 0 hinco_tspc_div2
xldn out_n div_n vload 0 hinco_tspc_div2

.control
set num_threads=1
save i(vdd) xdut.core_pd ct
tran 20p 300n
* 20 reference cycles after the pins and the centre tap have settled
meas tran i_avg avg i(vdd) from=100n to=300n
meas tran pd_level min v(xdut.core_pd) from=100n to=300n
let i_pd_ua = -1e6 * i_avg
echo "i_pd_ua = $&i_pd_ua"
.endc
.end

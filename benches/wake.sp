hinco wake: release by the sequencer at 100 mhz, wait = 4, run to 62 ns after release
.include $ROOT/cells/hinco_top.sp
.include $ROOT/cells/hinco_seq_cosim.sp
.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param code=0 vtune=0.2
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* reference, 100 mhz with 1 ns edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 4n 10n)
rref ref_src ref_clk 50

* digital pins from kit inverters: reset pulse, en at 5 ns, wait = 4
vrst rst_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven en_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vhi hi 0 {vdd}
vlo lo 0 0
vcd0 code0n 0 {vdd*(1-c0)}
vcd1 code1n 0 {vdd*(1-c1)}
vcd2 code2n 0 {vdd*(1-c2)}
xirst rst_n rst_in vdd 0 sg13g2_inv_1
xien en en_in vdd 0 sg13g2_inv_1
xiw0 wait0 hi vdd 0 sg13g2_inv_1
xiw1 wait1 hi vdd 0 sg13g2_inv_1
xiw2 wait2 lo vdd 0 sg13g2_inv_1
xiw3 wait3 hi vdd 0 sg13g2_inv_1
xic0 code0 code0n vdd 0 sg13g2_inv_1
xic1 code1 code1n vdd 0 sg13g2_inv_1
xic2 code2 code2n vdd 0 sg13g2_inv_1
vtune tune_src 0 {vtune}
rtune tune_src vtune 1k

xdut vdd 0 ref_clk rst_n en wait0 wait1 wait2 wait3 code0 code1 code2 vtune out_p out_n ready
+ tank_p tank_n ct hinco_top
xcoil tank_p tank_n ct hinco_coils
xldp out_p div_p vload 0 hinco_tspc_div2
xldn out_n div_n vload 0 hinco_tspc_div2


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n vdd ct
+ xdut.core_pd xdut.xana.xcore_xbank_xu0_side_p xdut.xana.xcore_xbank_gate0 xdut.xana.xcore_xbank_xu0_side_n
+ xdut.xana.xcore_xbank_bias0 xdut.xana.xcore_xbank_xu2a_side_p xdut.xana.xcore_xbank_gate2 xdut.xana.xcore_xbank_xu2a_side_n
+ xdut.xana.xcore_xbank_bias2 vtune xdut.xana.xkick_pulse xdut.xana.xbuf_gate_p
+ xdut.xana.xbuf_gate_n xdut.xana.xbuf_vbuf xdut.xana.xbuf_amp_p xdut.xana.xbuf_vdrive
+ xdut.xana.xbuf_amp_n xdut.xana.xbuf_hold xdut.buf_pd xdut.xana.xbuf_awake
+ xdut.buf_en
tran 5p 90n 20n
wrdata wake.txt v(tank_p) v(tank_n) v(vdd) v(ct)
+ v(xdut.core_pd) v(xdut.xana.xcore_xbank_xu0_side_p) v(xdut.xana.xcore_xbank_gate0) v(xdut.xana.xcore_xbank_xu0_side_n)
+ v(xdut.xana.xcore_xbank_bias0) v(xdut.xana.xcore_xbank_xu2a_side_p) v(xdut.xana.xcore_xbank_gate2) v(xdut.xana.xcore_xbank_xu2a_side_n)
+ v(xdut.xana.xcore_xbank_bias2) v(vtune) v(xdut.xana.xkick_pulse) v(xdut.xana.xbuf_gate_p)
+ v(xdut.xana.xbuf_gate_n) v(xdut.xana.xbuf_vbuf) v(xdut.xana.xbuf_amp_p) v(xdut.xana.xbuf_vdrive)
+ v(xdut.xana.xbuf_amp_n) v(xdut.xana.xbuf_hold) v(xdut.buf_pd) v(xdut.xana.xbuf_awake)
+ v(xdut.buf_en)
.endc
.end

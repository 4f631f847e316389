hinco system: whole macro from power-down to ready at 40 mhz, wait = 2, code 4 and tune 0.6 v unless the row sets them
.include $ROOT/cells/hinco_top.sp
.include $ROOT/cells/hinco_seq_cosim.sp
.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param code=4 vtune=0.6
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* reference, 40 mhz with 1 ns edges through 50 ohm
vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 11.5n 25n)
rref ref_src ref_clk 50

* digital pins from kit inverters: reset pulse, en at 5 ns, wait = 2
vrst rst_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ven en_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vhi hi 0 {vdd}
vlo lo 0 0
xirst rst_n rst_in vdd 0 sg13g2_inv_1
xien en en_in vdd 0 sg13g2_inv_1
xiw0 wait0 hi vdd 0 sg13g2_inv_1
xiw1 wait1 lo vdd 0 sg13g2_inv_1
xiw2 wait2 hi vdd 0 sg13g2_inv_1
xiw3 wait3 hi vdd 0 sg13g2_inv_1
vcd0 code0n 0 {vdd*(1-c0)}
vcd1 code1n 0 {vdd*(1-c1)}
vcd2 code2n 0 {vdd*(1-c2)}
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
xlip div_pb div_p vload 0 sg13g2_inv_1
xlin div_nb div_n vload 0 sg13g2_inv_1

.control
set num_threads=1
save tank_p tank_n out_p div_p div_n ready i(vdd) vdd xdut.core_pd
+ ct xcoil.tap
* ready comes near 115 ns, so the measurement below ends near 175 ns
tran 5p 185n

* after ready: 20 ns for the buffer's first edges, then 40 ns of measurement
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_release when v(xdut.core_pd)=0.6 fall=1
let t_from = t_ready + 20n
let t_to = t_from + 40n
let vd = v(tank_p) - v(tank_n)
meas tran v_supply avg v(vdd) from=$&t_from to=$&t_to
let half = v_supply / 2
meas tran out_first when v(out_p)=$&half rise=1 td=$&t_from
meas tran out_last when v(out_p)=$&half rise=181 td=$&t_from
meas tran tank_first when vd=0 rise=1 td=$&t_from
meas tran tank_last when vd=0 rise=181 td=$&t_from
let f_tank = 180 / (tank_last - tank_first)

* both dividers, the worse one judged; one that never toggles keeps its rise times at zero and reads 100%
let div_error = 0
foreach side div_p div_n
  let div_first = 0
  let div_last = 0
  meas tran div_first when v($side)=$&half rise=1 td=$&t_from
  meas tran div_last when v($side)=$&half rise=91 td=$&t_from
  let error = 100
  if div_last gt div_first
    let f_div = 90 / (div_last - div_first)
    let error = 100 * abs(2 * f_div - f_tank) / f_tank
  end
  if error gt div_error
    let div_error = error
  end
end
meas tran i_active avg i(vdd) from=$&t_from to=$&t_to
* the core's share is the current in the coils' centre-tap lead, the rest is the buffer and the bank drivers
* it is read from the lead's drop, because the header's extraction renames its devices and a resistor's saved
* current holds its operating-point value
let i_lead = (v(ct) - v(xcoil.tap)) / @r.xcoil.rlead[resistance]
meas tran i_core avg i_lead from=$&t_from to=$&t_to
let f_out = 180 / (out_last - out_first)
let p_active = -1e3 * i_active * v_supply
let p_core = 1e3 * i_core * v_supply
let p_rest = p_active - p_core
let f_out_mhz = f_out / 1e6
let f_tank_mhz = f_tank / 1e6
let ready_after_release_ns = (t_ready - t_release) * 1e9
echo "f_out_mhz = $&f_out_mhz"
echo "f_tank_mhz = $&f_tank_mhz"
echo "div_error_pct = $&div_error"
echo "p_active_mw = $&p_active"
echo "p_core_mw = $&p_core"
echo "p_buffer_mw = $&p_rest"
echo "ready_after_release_ns = $&ready_after_release_ns"
.endc
.end

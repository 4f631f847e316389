hinco buffer: output edges into the divider at the band's top edge, tank sides at 1.6 vpp

.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param drive_freq=5.2e9
.param centre={0.95*vdd}
.param swing=0.8
.param release=2n
.param enable=4n

* supplies
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vload load 0 {vdd}

* tank drive, antiphase about the centre tap, amplitude up over 1 ns
btank_p drive_p 0 v = centre + swing*min(time/1e-9, 1)*sin(2*pi*drive_freq*time)
btank_n drive_n 0 v = centre - swing*min(time/1e-9, 1)*sin(2*pi*drive_freq*time)
xsource_p drive_p tank_p 0 rppd w=2u l=0.6u
xsource_n drive_n tank_n 0 rppd w=2u l=0.6u

* pd falls and en rises through kit inverters
vpd_in pd_in 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
xpd pd pd_in logic 0 sg13g2_inv_1
ven_in en_in 0 pwl(0 {vdd} {enable} {vdd} {enable + 50p} 0)
xen en en_in logic 0 sg13g2_inv_1

xbuf tank_p tank_n pd en out_p out_n vdd 0 hinco_buffer

* one divider input on each output, on its own supply
xdiv_p out_p div_p load 0 hinco_tspc_div2
xdiv_n out_n div_n load 0 hinco_tspc_div2
xinv_p div_pb div_p load 0 sg13g2_inv_1
xinv_n div_nb div_n load 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(out_p) v(out_n)

* bufstart settles in under 7 ns, so edges are taken from 20 ns on
tran 1p 26n 18n
let supply = v(vdd)[0]
let low = 0.1 * supply
let high = 0.9 * supply
let worst_rise = 0
let worst_fall = 0

* six rising and six falling edges a side, each from its own 10% or 90% crossing
foreach side out_p out_n
  let k = 1
  while k le 6
    meas tran start_rise when v($side)=$&low rise=$&k td=20n
    meas tran stop_rise when v($side)=$&high rise=1 td=$&start_rise
    meas tran start_fall when v($side)=$&high fall=$&k td=20n
    meas tran stop_fall when v($side)=$&low fall=1 td=$&start_fall
    let rise = stop_rise - start_rise
    let fall = stop_fall - start_fall
    if rise gt worst_rise
      let worst_rise = rise
    end
    if fall gt worst_fall
      let worst_fall = fall
    end
    let k = k + 1
  end
end

let rise_ps = worst_rise * 1e12
let fall_ps = worst_fall * 1e12
echo "slowest rise $&rise_ps ps, slowest fall $&fall_ps ps"
let t_edge_ps = rise_ps
if fall_ps gt rise_ps
  let t_edge_ps = fall_ps
end
echo "t_edge_ps = $&t_edge_ps"
.endc

.end

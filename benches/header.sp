hinco header: drop from vdd to the centre tap at the core's awake current, pd held low
.include $ROOT/cells/hinco_coils.sp
.include $ROOT/cells/hinco_pair.sp

vdd vdd 0 {vdd}

* pd low through the output resistance of the gate that drives it
vpd pd_src 0 0
rpd pd_src pd 1k

xdut vdd 0 ct pd hinco_header

* the load is the core's dc path, the coils and the pair, rather than a resistor or a sink, because it draws
* the core's awake current at every corner (the bank and the varactors draw none)
xcoil tank_p tank_n ct hinco_coils
xpair tank_p tank_n 0 hinco_pair

.control
set num_threads=1
op
let drop = 1e3 * (v(vdd) - v(ct))
let i_core = -1e3 * i(vdd)
let r_on = drop / i_core
echo "drop_mv = $&drop"
echo "i_core_ma = $&i_core"
echo "r_on_ohm = $&r_on"
.endc
.end

hinco kick: supply current in power-down, and the charge pulled from a held tank node by one pulse

.param awake=0

vdd vdd 0 {vdd}
vpin vpin 0 {vdd}

* fire from a kit inverter on its own supply, 50 ps edge at its input
vfire_n fire_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n {vdd*(1-awake)})
xfire fire fire_n vpin 0 sg13g2_inv_1

* tank and other held through kit poly resistors, each loaded by a tank side's capacitance
* in power-down both sit at 0.23 vdd, where the centre tap settles in the pdown bench at fast_hot (0.305 V)
vtank tank_src 0 {awake*0.95*vdd + (1-awake)*0.23*vdd}
vother other_src 0 {awake*0.95*vdd + (1-awake)*0.23*vdd}
xsource_t tank_src tank_held 0 rppd w=2u l=0.6u
xsource_o other_src other_held 0 rppd w=2u l=0.6u
xload_t tank_held 0 cap_cmim w=15u l=15u
xload_o other_held 0 cap_cmim w=15u l=15u
vmtank tank_held tank 0
vmother other_held other 0

xkick fire tank other vdd 0 hinco_kick

.control
set num_threads=1
save v(vdd) i(vdd) i(vmtank) i(vmother) v(fire) v(xkick.pulse)

* power-down: fire low, both tank nodes at their power-down level
tran 10p 100n
meas tran i_vdd avg i(vdd) from=50n to=100n
meas tran i_tank avg i(vmtank) from=50n to=100n
meas tran i_other avg i(vmother) from=50n to=100n
let i_pd_ua = 1e6 * (i_tank + i_other - i_vdd)
echo "i_pd_ua = $&i_pd_ua"

* one pulse into tank held at the awake centre tap
alterparam awake=1
reset
tran 1p 4n
let half = v(vdd)[0] / 2
meas tran t_fire when v(fire)=$&half rise=1
* only current into the kick counts, as in the model bench, so the gate's push at the rising edge is left out
let pulled = (i(vmtank) + abs(i(vmtank))) / 2
meas tran q_pulled integ pulled from=t_fire to=4n
meas tran pulse_peak max v(xkick.pulse)
let q_kick_fc = 1e15 * q_pulled
echo "q_kick_fc = $&q_kick_fc"
echo "pulse_peak_v = $&pulse_peak"
.endc
.end

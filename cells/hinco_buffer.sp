.subckt hinco_buffer tank_p tank_n pd en out_p out_n vdd vss

* header and local rail
xheader vbuf pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ about 20 mV drop at full activity, 0.14 uA off at fast_hot
xdecap vbuf vss cap_cmim w=26u l=26u $ 1 pF, holds the 5 GHz current pulses off the header
xclamp vbuf pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ rail at vss in power-down, so no first-stage node floats

* enable logic, on vdd so that hold is defined while the rail is down
xawake_n awake pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xawake_p awake pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold_na hold en hold_mid vss sg13_lv_nmos w=0.6u l=0.13u
xhold_nb hold_mid awake vss vss sg13_lv_nmos w=0.6u l=0.13u
xhold_pa hold en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold_pb hold awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenable vdrive hold vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ shared by both sides and fed from vdd, so en leaves the first-stage rail alone; its drop sets the outputs' high level at slow_cold
xpark vdrive hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ gated rail at vss while the outputs are held

* side p
* the first-stage gate is the larger part of the shunt, so resizing that stage moves the gate swing.
* recheck the fast_hot gate stress and the slow_cold divider after any change there.
xcouple_p tank_p gate_p cap_cmim w=4.4u l=4.4u $ 29 fF, for full output swing at slow_cold where a side swings 1.6 vpp
xshunt_p gate_p vss cap_cmim w=2u l=2u $ 6 fF, with the first-stage gate sets a ratio near 0.5, 1.2 vpp at the gate at fast_hot
xamp_np amp_p gate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xamp_pp amp_p gate_p vbuf vbuf sg13_lv_pmos w=12u l=0.13u ng=6 $ wide because the half-sine leaves it under 0.9 V of drive at slow_cold
xbias_p amp_p gate_p vss rppd w=0.5u l=23.5u b=3 $ about 50 kOhm, bias pole well below 4.6 GHz
xdrive_np out_p amp_p vss vss sg13_lv_nmos w=2.5u l=0.13u
xdrive_pp out_p amp_p vdrive vdd sg13_lv_pmos w=7.5u l=0.13u ng=3 $ three times the nmos, so the outputs' duty stays near 0.5 with slow pmos at -40 C
xlow_p out_p hold vss vss sg13_lv_nmos w=0.4u l=0.13u $ small, it only holds the output against leakage

* side n
xcouple_n tank_n gate_n cap_cmim w=4.4u l=4.4u
xshunt_n gate_n vss cap_cmim w=2u l=2u
xamp_nn amp_n gate_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xamp_pn amp_n gate_n vbuf vbuf sg13_lv_pmos w=12u l=0.13u ng=6
xbias_n amp_n gate_n vss rppd w=0.5u l=23.5u b=3
xdrive_nn out_n amp_n vss vss sg13_lv_nmos w=2.5u l=0.13u
xdrive_pn out_n amp_n vdrive vdd sg13_lv_pmos w=7.5u l=0.13u ng=3
xlow_n out_n hold vss vss sg13_lv_nmos w=0.4u l=0.13u

.ends hinco_buffer

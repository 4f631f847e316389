.subckt hinco_kick fire tank other vdd vss
* two delay gates, about 0.8 ns: the pulse lands once the centre tap is up
xd1 fire_d1 fire vdd vss sg13g2_dlygate4sd3_1
xd2 armed fire_d1 vdd vss sg13g2_dlygate4sd3_1

* pulse of five inverter delays, about half a period
xi1 armed_1 armed vdd vss sg13g2_inv_1
xi2 armed_2 armed_1 vdd vss sg13g2_inv_1
xi3 armed_3 armed_2 vdd vss sg13g2_inv_1
xi4 armed_4 armed_3 vdd vss sg13g2_inv_1
xi5 late_n armed_4 vdd vss sg13g2_inv_1

* driver tapered by two a stage, with edges near 30 ps, so the gate is at full height well inside the window
* a nand2_1 straight into the inv_4 left it short of vdd, by an amount the wiring set
xg1 pulse_n armed late_n vdd vss sg13g2_nand2_1
xg2 boost pulse_n vdd vss sg13g2_inv_2
xg3 boost_n boost vdd vss sg13g2_inv_4
xg4 pulse boost_n vdd vss sg13g2_inv_8

* hv pull-down, a few ma for 100 ps seeds a good part of the final swing
xmk tank pulse vss vss sg13_hv_nmos w=12u l=0.45u ng=4
* matching off device on the other side keeps the tank balanced
xmd other vss vss vss sg13_hv_nmos w=12u l=0.45u ng=4
.ends hinco_kick

.subckt hinco_bank_unit tank_p tank_n gate bias vss
* 4.9 x 4.9 um cmim, 36 ff a side: one lsb of about 2.2% in f
xca tank_p side_p cap_cmim w=4.9u l=4.9u
xcb tank_n side_n cap_cmim w=4.9u l=4.9u

* r_on near 45 ohm for a unit q near 20, r_on c_off near 1.2 ps
xsw side_p gate side_n vss sg13_hv_nmos w=44u l=0.45u ng=8

* side nodes at vdd when off, at 0 when on, with no static current
* 80 kohm keeps the bias path's loss near 4% of the tank's
* the pull-downs return the on side nodes to 0 within a ns of the release's step in the tank's dc,
* which the 80 kohm alone took over 10 ns; at 2u they add 0.24 ff off and no loss at f0
xpp side_p gate vss vss sg13_hv_nmos w=2u l=0.45u
xpn side_n gate vss vss sg13_hv_nmos w=2u l=0.45u
xra side_p bias vss rppd w=0.5u l=150u
xrb side_n bias vss rppd w=0.5u l=150u
.ends hinco_bank_unit

.subckt hinco_bank tank_p tank_n code0 code1 code2 vdd vss
* code drivers: gate follows the code, the side bias is its inverse
xdg0 gate0 code0 vdd vss sg13g2_buf_1
xdb0 bias0 code0 vdd vss sg13g2_inv_1
xdg1 gate1 code1 vdd vss sg13g2_buf_1
xdb1 bias1 code1 vdd vss sg13g2_inv_1
xdg2 gate2 code2 vdd vss sg13g2_buf_1
xdb2 bias2 code2 vdd vss sg13g2_inv_1

* binary weights by repetition, one mismatch draw a unit
xu0 tank_p tank_n gate0 bias0 vss hinco_bank_unit
xu1a tank_p tank_n gate1 bias1 vss hinco_bank_unit
xu1b tank_p tank_n gate1 bias1 vss hinco_bank_unit
xu2a tank_p tank_n gate2 bias2 vss hinco_bank_unit
xu2b tank_p tank_n gate2 bias2 vss hinco_bank_unit
xu2c tank_p tank_n gate2 bias2 vss hinco_bank_unit
xu2d tank_p tank_n gate2 bias2 vss hinco_bank_unit
.ends hinco_bank

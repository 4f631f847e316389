.subckt hinco_pair tank_p tank_n vss
* w: loop gain 2.0 against the whole tank's loss at slow_cold code 7 (tank bench); a wider pair costs band_high at fast_hot
* l: hv minimum for the highest f_t, 5 um fingers keep the gate resistance low
xm1 tank_p tank_n vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xm2 tank_n tank_p vss vss sg13_hv_nmos w=40u l=0.45u ng=8
.ends hinco_pair

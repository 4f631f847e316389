* a flat core as an extraction gives it, for the noise grouping
.subckt hinco_core tank_p tank_n vtune code0 code1 code2 vdd vss
X0 xbank_bias0 code0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
X1 tank_n xbank_xu0_side_n cap_cmim l=4.9u w=4.9u
X2 vss tank_p tank_n vss sg13_hv_nmos w=5u l=0.45u
X3 tank_p tank_n vss vss sg13_hv_nmos w=5u l=0.45u
X4 vtune tank_p vtune vss sg13_hv_nmos w=3u l=0.45u
X5 xbank_xu0_side_p xbank_gate0 xbank_xu0_side_n vss sg13_hv_nmos w=5.5u l=0.45u
X6 xbank_bias0 xbank_xu0_side_n vss rppd l=28.92u w=0.5u b=4 ps=0.35u
C0 tank_p vss 1f
.ends hinco_core

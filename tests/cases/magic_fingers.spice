* a pair device, a varactor and a switch as Magic extracts them, every finger a device of its own
.subckt fingers tank_p tank_n vtune gate side vss
X0 vss tank_p tank_n vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 tank_n tank_p vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X2 vss tank_p tank_n vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 tank_n tank_p vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 vtune tank_n vtune vss sg13_hv_nmos ad=0.57p pd=3.38u as=25.91p ps=0.27328m w=3u l=0.45u pre_layout=0
X5 vtune tank_n vtune vss sg13_hv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.45u pre_layout=0
X6 vtune tank_n vtune vss sg13_hv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.45u pre_layout=0
X7 side gate tank_p vss sg13_hv_nmos ad=1.045p pd=5.88u as=1.045p ps=5.88u w=5.5u l=0.45u pre_layout=0
X8 side gate vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X9 tank_p side cap_cmim l=4.9u w=4.9u
Cw0 tank_p tank_n 1.2e-15
Rfloat0 net_1_2_3 0 1e15
.ends fingers

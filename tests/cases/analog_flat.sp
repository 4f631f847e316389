* a flat analog part as Magic extracts it, for the split into blocks
.subckt hinco_analog vdd vss core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n
+ ct
* pair, one device of each channel order
X0 vss tank_p tank_n vss sg13_hv_nmos w=5u l=0.45u m=8
X1 tank_p tank_n vss vss sg13_hv_nmos w=5u l=0.45u m=8
* varactors and their decoupling
X2 vtune tank_p vtune vss sg13_hv_nmos w=3u l=0.45u m=14
X3 vtune tank_n vtune vss sg13_hv_nmos w=3u l=0.45u m=14
X4 vtune vss cap_cmim l=30u w=30u
* one bank unit and its code drivers, and a dummy
X5 tank_p xcore_xbank_xu0_side_p cap_cmim l=4.9u w=4.9u
X6 tank_n xcore_xbank_xu0_side_n cap_cmim l=4.9u w=4.9u
X7 xcore_xbank_xu0_side_n xcore_xbank_gate0 xcore_xbank_xu0_side_p vss sg13_hv_nmos w=5.5u l=0.45u m=8
X8 xcore_xbank_bias0 xcore_xbank_xu0_side_p vss rppd l=28.92u w=0.5u b=4 ps=0.35u
X9 xcore_xbank_bias0 xcore_xbank_xu0_side_n vss rppd l=28.92u w=0.5u b=4 ps=0.35u
X10 xcore_xbank_bias0 code0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
X11 xcore_xbank_bias0 code0 vss vss sg13_lv_nmos w=0.74u l=0.13u
X12 xcore_xbank_gate0 xcore_xbank_bias0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
X13 xcore_xbank_gate0 xcore_xbank_bias0 vss vss sg13_lv_nmos w=0.74u l=0.13u
X14 vss vss vss vss sg13_hv_nmos w=5u l=0.45u m=3
* header
X15 vdd core_pd ct vdd sg13_lv_pmos w=5u l=0.13u m=24
X16 ct vss cap_cmim l=25u w=25u
* kick, its pull-down on tank_n and its off twin on tank_p with the channel the other way round
X17 xkick_pulse kick vdd vdd sg13_lv_pmos w=1.12u l=0.13u
X18 xkick_pulse kick vss vss sg13_lv_nmos w=0.74u l=0.13u
X19 vss xkick_pulse tank_n vss sg13_hv_nmos w=3u l=0.45u m=4
X20 vss vss tank_p vss sg13_hv_nmos w=3u l=0.45u m=4
* buffer, one side
X21 tank_p xbuf_gate_p cap_cmim l=4.4u w=4.4u
X22 xbuf_amp_p xbuf_gate_p vss vss sg13_lv_nmos w=2u l=0.13u m=2
X23 xbuf_amp_p xbuf_gate_p xbuf_vbuf xbuf_vbuf sg13_lv_pmos w=2u l=0.13u m=6
X24 xbuf_vbuf buf_pd vdd vdd sg13_lv_pmos w=5u l=0.13u m=8
X25 out_p xbuf_amp_p vss vss sg13_lv_nmos w=2.5u l=0.13u
X26 out_p xbuf_amp_p xbuf_vdrive vdd sg13_lv_pmos w=2.5u l=0.13u m=2
X27 xbuf_vdrive buf_en vdd vdd sg13_lv_pmos w=4u l=0.13u m=4
* a floating net beside the bank and one between pins
Rfloat0 net_5_76_82_75 0 1e15
Rfloat1 net_9_10_11_12 0 1e15
* wiring: between pins, to inner nets either way round, inside one block, from the floating nets
C0 tank_p vss 4.3e-16
C1 tank_n tank_p 1e-16
C2 ct vss 1.8e-14
C3 xbuf_gate_p tank_p 5.7e-16
C4 tank_n xcore_xbank_xu0_side_n 1e-16
C5 xcore_xbank_gate0 xcore_xbank_bias0 2e-16
C6 net_5_76_82_75 xcore_xbank_xu0_side_p 1e-16
C7 tank_n net_5_76_82_75 4.7e-17
C8 net_9_10_11_12 vss 1e-16
C9 tank_p net_9_10_11_12 2e-17
.ends hinco_analog

.subckt hinco_varactor tank_p tank_n vtune vss
* inversion-mode pair: v_gs = v_ct - vtune crosses threshold over 0.2 to 1.0 v
* w sets a large-signal step of at least 1.3 bank lsb, least at slow_cold
xv1 vtune tank_p vtune vss sg13_hv_nmos w=42u l=0.45u ng=14
xv2 vtune tank_n vtune vss sg13_hv_nmos w=42u l=0.45u ng=14

* local decoupling, 6 x 1.35 pf
* the centre tap's rise at release pumps charge through the varactor gates into vtune, and 8.1 pf
* holds the frequency error from it under 0.1% of f with cmim at 0.9x (wake and tuning benches)
xc1 vtune vss cap_cmim w=30u l=30u
xc2 vtune vss cap_cmim w=30u l=30u
xc3 vtune vss cap_cmim w=30u l=30u
xc4 vtune vss cap_cmim w=30u l=30u
xc5 vtune vss cap_cmim w=30u l=30u
xc6 vtune vss cap_cmim w=30u l=30u
.ends hinco_varactor

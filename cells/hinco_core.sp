.subckt hinco_core tank_p tank_n vtune code0 code1 code2 vdd vss
xpair tank_p tank_n vss hinco_pair
xbank tank_p tank_n code0 code1 code2 vdd vss hinco_bank
xvar tank_p tank_n vtune vss hinco_varactor
.ends hinco_core

.subckt hinco_analog vdd vss core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct
* the coils land from outside on tank_p, tank_n and ct
xhdr vdd vss ct core_pd hinco_header
xcore tank_p tank_n vtune code0 code1 code2 vdd vss hinco_core
xkick kick tank_n tank_p vdd vss hinco_kick
xbuf tank_p tank_n buf_pd buf_en out_p out_n vdd vss hinco_buffer
.ends hinco_analog

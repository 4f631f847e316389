.subckt hinco_top vdd vss ref_clk rst_n en wait0 wait1 wait2 wait3 code0 code1 code2 vtune out_p out_n ready
+ tank_p tank_n ct
xseq ref_clk rst_n en wait0 wait1 wait2 wait3 core_pd buf_pd kick buf_en ready vdd vss hinco_seq
xana vdd vss core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct hinco_analog

* sequencer outputs to the analog part's edge
xwpd core_pd vss cparasitic c=8f
xwbp buf_pd vss cparasitic c=8f
xwki kick vss cparasitic c=5f
xwbe buf_en vss cparasitic c=8f
.ends hinco_top

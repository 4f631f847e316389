.subckt hinco_header vdd vss ct pd
* lv header, about 18 ohm on: the small drop lifts the centre tap and so the pair's gain,
* a loop gain of 2 at slow_cold code 7, which widening the pair would buy only with band margin
* an hv header of this width saturated near 1 ma and starved the pair
xmh ct pd vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24

* centre-tap decoupling, the common-mode return at 2 f0
xc1 ct vss cap_cmim w=25u l=25u
xc2 ct vss cap_cmim w=25u l=25u
xc3 ct vss cap_cmim w=25u l=25u
xc4 ct vss cap_cmim w=25u l=25u
.ends hinco_header

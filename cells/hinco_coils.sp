.subckt hinco_coils tank_p tank_n ct
* l_dm = 2 l (1 + k) between the drains, r_p(dm) = q w0 l_dm near 1.7 kohm at 5 ghz
* k puts the common-mode resonance at twice the oscillation at code 4, tune 0.6 v (tank bench, typical)
* the small-signal w_dm at the awake operating point sits about 3% above the oscillation
.param kc=0.312
.param ldm=4.53n
* 4.53n centres the band between band_low at ss with bcs passives and band_high at ff with wcs passives
.param lhalf={ldm/(2*(1+kc))}
.param w0={2*3.14159265*5e9}

* k below 1/3: r sets q_dm = 12 at w0, the centre-tap lead brings q_cm down to 12 at 2 w0
.param rser={w0*lhalf*(1+kc)/12}
.param rct={2*w0*lhalf*(1-kc)/2/12-rser/2}

l1 tank_p mid_p {lhalf}
l2 mid_n tank_n {lhalf}
kmut l1 l2 {kc}
r1 mid_p tap {rser}
r2 tap mid_n {rser}
rlead tap ct {rct}
.ends hinco_coils

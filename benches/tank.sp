hinco tank: common-mode resonance against twice the oscillation at code 4, mode ratios at codes 0, 4 and 7, coil q
.include $ROOT/benches/loads/hinco_tspc_div2.sp

.param c0=0 c1=0 c2=0 vt=0.6

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* control pins from kit inverters, the macro held awake
vpdn pdn 0 {vdd}
vbe bein 0 0
vcd0 code0n 0 {vdd*(1-c0)}
vcd1 code1n 0 {vdd*(1-c1)}
vcd2 code2n 0 {vdd*(1-c2)}
xipd core_pd pdn vdd 0 sg13g2_inv_1
xibp buf_pd pdn vdd 0 sg13g2_inv_1
xibe buf_en bein vdd 0 sg13g2_inv_1
xik kick pdn vdd 0 sg13g2_inv_1
* the cm copy has its own kick, low at the operating point, so it also oscillates in the transient
vki kick_in 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
xikc kick_cm kick_in vdd 0 sg13g2_inv_1
xic0 code0 code0n vdd 0 sg13g2_inv_1
xic1 code1 code1n vdd 0 sg13g2_inv_1
xic2 code2 code2n vdd 0 sg13g2_inv_1
vtune tune_src 0 {vt}
rtune tune_src vtune 1k

* two copies of the macro, one for each mode
xdm vdd 0 core_pd buf_pd kick buf_en code0 code1 code2 vtune outdm_p outdm_n dm_tank_p dm_tank_n dm_ct hinco_analog
xcm vdd 0 core_pd buf_pd kick_cm buf_en code0 code1 code2 vtune outcm_p outcm_n cm_tank_p cm_tank_n cm_ct hinco_analog
xdm_coil dm_tank_p dm_tank_n dm_ct hinco_coils
xcm_coil cm_tank_p cm_tank_n cm_ct hinco_coils
xldp outdm_p divdm_p vload 0 hinco_tspc_div2
xldn outdm_n divdm_n vload 0 hinco_tspc_div2
xlcp outcm_p divcm_p vload 0 hinco_tspc_div2
xlcn outcm_n divcm_n vload 0 hinco_tspc_div2

* bench shunt across the dm copy: it cancels the pair's negative conductance
* so the resonance reads as a plain parallel one, and moves no frequency
rdamp dm_tank_p dm_tank_n 150
idm1 0 dm_tank_p ac 0.5
idm2 dm_tank_n 0 ac 0.5
icm1 0 cm_tank_p ac 0.5
icm2 0 cm_tank_n ac 0.5

* the coils alone, centre tap grounded, for their own q
xcoil_dm cdm_p cdm_n 0 hinco_coils
xcoil_cm ccm ccm 0 hinco_coils
iqdm1 0 cdm_p ac 0.5
iqdm2 cdm_n 0 ac 0.5
iqcm 0 ccm ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dm_tank_p dm_tank_n cm_tank_p cm_tank_n cm_ct xcm_coil.tap cdm_p cdm_n ccm

* coil q at f0 = 5 ghz (dm) and 2 f0 (cm)
ac lin 3 4.9g 5.1g
let zq = v(cdm_p) - v(cdm_n)
let qdm = imag(zq[1]) / real(zq[1])
set qdm = "$&qdm"
ac lin 3 9.9g 10.1g
let zq = v(ccm)
let qcm = imag(zq[1]) / real(zq[1])
echo "q_dm = $qdm"
echo "q_cm = $&qcm"

* mode impedances at codes 0, 4 and 7
foreach code 0 4 7
  if $code = 0
    alterparam c0=0
    alterparam c1=0
    alterparam c2=0
  end
  if $code = 4
    alterparam c0=0
    alterparam c1=0
    alterparam c2=1
  end
  if $code = 7
    alterparam c0=1
    alterparam c1=1
    alterparam c2=1
  end
  reset
  ac lin 1301 3g 16g
  let zdm = v(dm_tank_p) - v(dm_tank_n)
  let zcm = (v(cm_tank_p) + v(cm_tank_n)) / 2
  wrdata tank_dm_{$code}.txt zdm
  wrdata tank_cm_{$code}.txt zcm
end

* the cm copy oscillating at code 4, for the common-mode resonance against twice its frequency
alterparam c0=0
alterparam c1=0
alterparam c2=1
reset
tran 2p 10n 5n
* core current from the drop across the coils' lead resistor; its saved current holds the operating point's value
let i_core = (v(cm_ct) - v(xcm_coil.tap)) / @r.xcm_coil.rlead[resistance]
wrdata tank_osc.txt v(cm_tank_p) v(cm_tank_n) i_core
.endc
.end

hinco ledger: dm and cm capacitance of every tank block at 5 ghz, at the awake bias
* the blocks of the drawn analog part, split from its extraction by doc/make_ledger.py
.include $ROOT/build/ledger/hinco_analog_parts.spice

.param code=4 vtune=0.6
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}

vdd vdd 0 {vdd}
vcd0 code0 0 {vdd*c0}
vcd1 code1 0 {vdd*c1}
vcd2 code2 0 {vdd*c2}
vlo lo 0 0
vhi hi 0 {vdd}
vtune vtune 0 {vtune}

* the centre-tap voltage of the awake macro, held by a copy whose tank is not kicked
xbias vdd 0 lo lo lo hi code0 code1 code2 vtune bias_p bias_n bias_tp bias_tn bias_ct hinco_analog
xbcoil bias_tp bias_tn bias_ct hinco_coils
ect ct 0 bias_ct 0 1

* each block alone on its own tank pair, biased at the centre tap
* dm drive +-0.5, cm drive 1, one instance a mode
* outputs at small-signal ground except the buffer's own, which its drivers hold

vpairdp pair_dm_p pdp dc 0 ac 0.5
vpairdn pair_dm_n pdn dc 0 ac 0.5 180
epdp pdp 0 ct 0 1
epdn pdn 0 ct 0 1
xpair_dm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo pair_dm_p pair_dm_n ct hinco_analog_pair
vpaircp pair_cm_p pcp dc 0 ac 1
vpaircn pair_cm_n pcn dc 0 ac 1
epcp pcp 0 ct 0 1
epcn pcn 0 ct 0 1
xpair_cm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo pair_cm_p pair_cm_n ct hinco_analog_pair

vbankdp bank_dm_p bdp dc 0 ac 0.5
vbankdn bank_dm_n bdn dc 0 ac 0.5 180
ebdp bdp 0 ct 0 1
ebdn bdn 0 ct 0 1
xbank_dm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo bank_dm_p bank_dm_n ct hinco_analog_bank
vbankcp bank_cm_p bcp dc 0 ac 1
vbankcn bank_cm_n bcn dc 0 ac 1
ebcp bcp 0 ct 0 1
ebcn bcn 0 ct 0 1
xbank_cm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo bank_cm_p bank_cm_n ct hinco_analog_bank

vvardp var_dm_p vdp dc 0 ac 0.5
vvardn var_dm_n vdn dc 0 ac 0.5 180
evdp vdp 0 ct 0 1
evdn vdn 0 ct 0 1
xvar_dm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo var_dm_p var_dm_n ct hinco_analog_varactors
vvarcp var_cm_p vcp dc 0 ac 1
vvarcn var_cm_n vcn dc 0 ac 1
evcp vcp 0 ct 0 1
evcn vcn 0 ct 0 1
xvar_cm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo var_cm_p var_cm_n ct hinco_analog_varactors

vbufdp buf_dm_p udp dc 0 ac 0.5
vbufdn buf_dm_n udn dc 0 ac 0.5 180
eudp udp 0 ct 0 1
eudn udn 0 ct 0 1
xbuf_dm vdd 0 lo lo lo hi code0 code1 code2 vtune bout_dm_p bout_dm_n buf_dm_p buf_dm_n ct hinco_analog_buffer
vbufcp buf_cm_p ucp dc 0 ac 1
vbufcn buf_cm_n ucn dc 0 ac 1
eucp ucp 0 ct 0 1
eucn ucn 0 ct 0 1
xbuf_cm vdd 0 lo lo lo hi code0 code1 code2 vtune bout_cm_p bout_cm_n buf_cm_p buf_cm_n ct hinco_analog_buffer

vkickdp kick_dm_p kdp dc 0 ac 0.5
vkickdn kick_dm_n kdn dc 0 ac 0.5 180
ekdp kdp 0 ct 0 1
ekdn kdn 0 ct 0 1
xkick_dm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo kick_dm_p kick_dm_n ct hinco_analog_kick
vkickcp kick_cm_p kcp dc 0 ac 1
vkickcn kick_cm_n kcn dc 0 ac 1
ekcp kcp 0 ct 0 1
ekcn kcn 0 ct 0 1
xkick_cm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo kick_cm_p kick_cm_n ct hinco_analog_kick

vwiredp wire_dm_p wdp dc 0 ac 0.5
vwiredn wire_dm_n wdn dc 0 ac 0.5 180
ewdp wdp 0 ct 0 1
ewdn wdn 0 ct 0 1
xwire_dm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo wire_dm_p wire_dm_n ct hinco_analog_wiring
vwirecp wire_cm_p wcp dc 0 ac 1
vwirecn wire_cm_n wcn dc 0 ac 1
ewcp wcp 0 ct 0 1
ewcn wcn 0 ct 0 1
xwire_cm vdd 0 lo lo lo hi code0 code1 code2 vtune lo lo wire_cm_p wire_cm_n ct hinco_analog_wiring

.control
set num_threads=1
op
let v_ct = v(ct)
echo "v_ct = $&v_ct"
ac lin 1 5g 5g
let w = 2 * 3.14159265 * 5e9
foreach block pair bank var buf kick wire
  let c_dm = -1e15 * imag((i(v{$block}dp) - i(v{$block}dn)) / 2) / w
  let c_cm = -1e15 * imag(i(v{$block}cp) + i(v{$block}cn)) / w
  echo "c_dm_{$block}_ff = $&c_dm"
  echo "c_cm_{$block}_ff = $&c_cm"
end
.endc
.end

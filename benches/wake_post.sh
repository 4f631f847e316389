#!/bin/sh
set -e
top=xdut.xana

# the analog part is simulated as its flat extraction, where the blocks' nets are named xcore_xbank_gate0,
# xkick_pulse, xbuf_gate_p
bank=$top.xcore_xbank_
buf=$top.xbuf_

# every terminal pair of the tank devices: pair, header, bank units 0 and 2a, varactors, kick, buffer coupling
tank="tank_p:0 tank_n:0 tank_p:tank_n vdd:ct ct:xdut.core_pd vdd:xdut.core_pd"
for unit in xu0:0 xu2a:2; do
    name=${unit%:*}
    bit=${unit#*:}
    side_p=${bank}${name}_side_p
    side_n=${bank}${name}_side_n
    gate=${bank}gate$bit
    tank="$tank $side_p:$gate $side_n:$gate $side_p:$side_n $side_p:0 $side_n:0 $gate:0"
    tank="$tank tank_p:$side_p tank_n:$side_n $side_p:${bank}bias$bit"
done
tank="$tank tank_p:vtune tank_n:vtune vtune:0 tank_n:$top.xkick_pulse $top.xkick_pulse:0"
tank="$tank tank_p:${buf}gate_p tank_n:${buf}gate_n"

# gate-source voltages of the buffer's lv devices
lv="${buf}hold:0 ${buf}vbuf:${buf}hold vdd:${buf}hold vdd:xdut.buf_pd ${buf}awake:0 vdd:${buf}awake xdut.buf_en:0 vdd:xdut.buf_en"
for side in p n; do
    lv="$lv ${buf}gate_$side:0 ${buf}vbuf:${buf}gate_$side ${buf}amp_$side:0 ${buf}vdrive:${buf}amp_$side"
done

pairs() {
    for pair in $1; do
        printf -- '--pair %s ' "$pair"
    done
}

python3 -m measure.oscillation wake wake.txt --release-signal xdut.core_pd --plus tank_p --minus tank_n $(pairs "$tank")
python3 -m measure.oscillation vmax wake.txt --name vgs_lv_max_v $(pairs "$lv")

# on bank units' side nodes against their bias, one period's mean from 1 ns after release
sides=""
for unit in xu0:0 xu2a:2; do
    sides="$sides ${bank}${unit%:*}_side_p:${bank}bias${unit#*:} ${bank}${unit%:*}_side_n:${bank}bias${unit#*:}"
done
python3 -m measure.oscillation departure wake.txt --release-signal xdut.core_pd --delay 1e-9 --average 0.2e-9 \
    --name bank_side_mv $(pairs "$sides")

# vtune departure after release, averaged over about one period of the tank
python3 -m measure.oscillation step wake.txt --release-signal xdut.core_pd --signal vtune --average 0.2e-9 --name vtune_step_mv

set period 10.0

# reference clock
# Every flop runs on the falling edge behind the clock gate, so flop-to-flop
# paths have the whole period.
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]

# clock gate enable
# OpenSTA infers no clock gating check on the kit AND gate. The enable is held
# to the low phase by path delays instead: it must settle before ref_clk rises
# and must not move before the falling edge that launches it.
set_max_delay [expr {$period / 2 - 0.1}] -to [get_pins clock_gate/B]
set_min_delay 0.0 -to [get_pins clock_gate/B]

# asynchronous inputs
# en is asynchronous to ref_clk and enters through the two-flop synchroniser.
set_false_path -from [get_ports en]
# rst_n is asynchronous. On the first edge after release every flop but en_meta loads its reset value again.
set_false_path -from [get_ports rst_n]
# wait_cycles is static during a wake-up and read on the release edge only.
set_false_path -from [get_ports {wait_cycles[*]}]

# outputs
# An output set on a falling edge must settle by the next rising edge, less 2 ns outside the macro.
set_output_delay 2.0 -clock ref_clk [all_outputs]
set_load 0.01 [all_outputs]

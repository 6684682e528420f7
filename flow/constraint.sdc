# ==============================================================================
# constraint.sdc      npf_seq on CLKSEQ at fLO of 1.2 GHz
# ==============================================================================

current_design npf_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# CLKSEQ is fLO/4 at the highest fLO of 1.2 GHz
set clk_period 3.333

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Cycle counts
# n_settle and n_ready only change while en_req is low, when the flops are
# cleared and the clock is stopped, so they keep a setup bound and no hold.
set_input_delay 1.0 -clock clk [get_ports {n_settle[*] n_ready[*]}]
set_false_path -hold -from [get_ports {n_settle[*] n_ready[*]}]

# Asynchronous enable and reset
# Both clear every flop. Their release is safe at any phase, because only the
# first synchroniser stage has a 1 at its input, so they keep a loose bound of
# one period and no removal check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {en_req rst_n}]
set_false_path -hold -from [get_ports {en_req rst_n}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# en, pre, lo_en and ready drive gates in the bias, clock generator and core,
# which use them as levels or retime them, so they get no outside budget: a
# 20 fF load for the gate and the wire across the macro, and a zero output
# delay that keeps each flop-to-pin path inside one CLKSEQ period.
set_load 0.020 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

# =============================================================================
# lms_engine.sdc    clock, derates and port budgets of the engine
# =============================================================================
# The clk pin also drives clock_gen, so the analog side counts its times from
# the clk pin and the budgets below are pin times, not tree times.

# -----------------------------------------------------------------------------
# Clock and derates
# -----------------------------------------------------------------------------
# The flow takes ABC's target period from this line
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port groups
# -----------------------------------------------------------------------------
set decision_ports [get_ports {y1 y2}]
set test_ports     [get_ports {t t_en}]
set control_ports  [get_ports {rst_n pd cal}]
set word_ports     [get_ports {word* ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Analog side
# -----------------------------------------------------------------------------
# Comparator decisions are valid 2 ns after clk rises (1.93 ns at 1 mV at
# the slow crossing) and move no sooner than clock_gen's phi1 delay of 0.47 ns.
set_input_delay -clock clk -max 2.00 $decision_ports
set_input_delay -clock clk -min 0.40 $decision_ports

# t and t_en launch on the falling edge. They must be still 2 ns before clk
# rises, so that the auxiliary pair and the input plates settle before
# comparator 1 fires, and for 2 ns after, until its decision is made.
set_output_delay -clock clk -max  2.00 $test_ports
set_output_delay -clock clk -min -2.00 $test_ports

# -----------------------------------------------------------------------------
# Digital side
# -----------------------------------------------------------------------------
# Control registers and the decimation filter of the receive chain run on
# clk and each keep a fifth of the period for their own wiring.
set_input_delay  -clock clk -max 2.50 $control_ports
set_input_delay  -clock clk -min 0.40 $control_ports
set_output_delay -clock clk -max 2.50 $word_ports
set_output_delay -clock clk -min 0.00 $word_ports

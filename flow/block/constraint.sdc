# IG_SPINE: written by itera_guard.flow from flow/spec.yaml; edit the spec, not this file.
# No flip-flops yet: the I/O paths are timed against a virtual clock.
current_design IG_SPINE
create_clock -name vclk -period 2.0000
set_input_delay 0.2000 -clock vclk [all_inputs]
set_output_delay 0.2000 -clock vclk [all_outputs]
set_input_transition 0.0500 [all_inputs]
set_load 0.0050 [all_outputs]
set_max_transition 0.5000 [current_design]
set_max_capacitance 0.0500 [current_design]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

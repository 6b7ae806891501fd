current_design correction

# clock
create_clock -name CLK -period 100 -waveform {0 50} [get_ports clk]

# The uncertainty covers the CLK wire from the converter's pin to this block, which the digit
# windows below leave out because they count from the pin, and the pin's jitter. The block's own
# tree is propagated, so the figure is kept small to avoid hold buffers on every shift stage.
set_clock_uncertainty 0.2 [get_clocks CLK]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# A sky130hd cell of moderate drive gives about 0.2 ns edges over a short wire, and a pin of the
# block that reads the outputs loads them with about 20 fF of wire and gate.
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# digit windows
# An odd stage (and the flash) fires 0.5 to 1 ns after the falling edge and its comparator decides
# within 7.51 ns, so its digit is valid about 8.5 ns after that edge, and 10 ns is given. It holds
# until its comparators reset, 1.3 ns or more after the next rising edge, which captures it. The max delay counts from
# the launching falling edge and the min delay from the capturing rising edge. Even stages are the
# mirror image, launched by the rising edge and captured on the falling one.
set odd_digits [get_ports {d[0] d[1] d[4] d[5] d[8] d[9] d[12] d[13] d[14]}]
set even_digits [get_ports {d[2] d[3] d[6] d[7] d[10] d[11]}]

set_input_delay -clock CLK -clock_fall -max 10 $odd_digits
set_input_delay -clock CLK -min 1.3 -add_delay $odd_digits

set_input_delay -clock CLK -max 10 $even_digits
set_input_delay -clock CLK -clock_fall -min 1.3 -add_delay $even_digits

# reset
# rst_n is released by a register of the user's logic on the rising CLK edge, so its release is
# bounded to 0 to 10 ns after that edge and recovery and removal are checked at both edges.
set_input_delay -clock CLK -max 10 [get_ports rst_n]
set_input_delay -clock CLK -min 0 [get_ports rst_n]

# outputs
# DOUT is read on the next rising edge. 20 ns is left for the wiring to the reading register and
# its setup, and a hold of 0 is assumed there.
set_output_delay -clock CLK -max 20 [get_ports {dout[*]}]
set_output_delay -clock CLK -min 0 [get_ports {dout[*]}]

# ----------------------------------------------------------------------------
# adc_ctrl.sdc  clock, port budgets and derates of adc_ctrl
# ----------------------------------------------------------------------------

set period 15.625

# Clock
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_input_transition 0.2  [all_inputs]
set_load             0.02 [all_outputs]

# Comparator output
# CLKC rises on the falling edge, and COMP is read on the next rising edge.
# COMP is valid a quarter period after the falling edge, which covers CLKC's
# own delay and a decision of up to 3 ns (2.1 ns at ss_cold below 1 mV). Its
# earliest change is taken at the falling edge itself.
set_input_delay -max [expr {0.25 * $period}] -clock CLK -clock_fall [get_ports COMP]
set_input_delay -min 0.0                     -clock CLK -clock_fall [get_ports COMP]

# Outputs to the analog blocks
# The switches and DACs settle in the last 70% of the period.
set rising  [get_ports {TOPRST B[*] T[*] DOUT[*] STROBE DAC_EN RST_INT}]
set falling [get_ports {TRACK CLKC}]

set_output_delay -max [expr {0.7 * $period}] -clock CLK $rising
set_output_delay -min 0.0                    -clock CLK $rising

# TRACK and CLKC are launched on the falling edge, so their budget counts
# from that edge.
set_output_delay -max [expr {0.7 * $period}] -clock CLK -clock_fall $falling
set_output_delay -min 0.0                    -clock CLK -clock_fall $falling

# Asynchronous inputs
# PD and BIAS_OK assert the reset and stop the clock at any time, and their
# release passes the two-stage synchroniser. They keep a bound of half a
# period to every reset pin and to the clock gate, and no hold or removal check.
set asynchronous [get_ports {PD BIAS_OK}]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

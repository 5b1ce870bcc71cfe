# Timing constraints of the calibration logic (rtl/kowgain_cal.sv), 1.2 V stdcells.
current_design kowgain_cal

# 2 MHz logic clock from the bench (one trial = 6 cycles at 2 MHz, rtl/kowgain_cal.sv)
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % on-chip derate on every cell and net delay: late paths 5 % slower, early 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Inputs. cmp_l is the comparator's latched decision back through lsdown and a kit buffer; it
# settles within the strobe cycle, which the RTL gives a whole period. rstl_n is the power-up
# reset (asynchronous assertion; its release is timed as recovery and removal). Budget 40 % of
# the period for both, from a kit buffer.
set in_ports [list [get_ports cmp_l] [get_ports rstl_n]]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $in_ports
set_input_delay -max [expr {0.4 * $clk_period}] -clock clk $in_ports
set_input_delay -min 0.0 -clock clk $in_ports

# Outputs: trim and phases into the IP's level shifters (lsup, a few fF each) and the wire to
# them; budget 20 % of the period, nothing for hold.
set_load 0.02 [all_outputs]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

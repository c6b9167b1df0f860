# ------------------------------------------------------------------------------
# cueva_ctrl.sdc  clocks, ports and crossings of the CUEVA logic
# ------------------------------------------------------------------------------
# times in ps
current_design cueva_ctrl

# clocks
# The feedback is fastest at the ring's top (20.6 GHz, code 0 at vdd, ff) over
# the least ratio N = 10, where band search can leave it, so 480 ps.
set ref_period 4000
set fb_period  480

create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name fb     -period $fb_period  [get_ports fb]
set_clock_uncertainty 20 [all_clocks]
set_clock_transition  20 [all_clocks]

# reset
# rst_n clears every register at once and is released through a synchroniser in
# each domain, so only its release after the synchroniser is timed.
set_input_delay 0 -clock refclk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# PFD window and gate state
# win, late and clk_valid come from the analog top without a clock and are
# taken by two-flop synchronisers, so only their wire to the first flop is
# bounded, with no hold check. win also clears the gate enable at once, and
# that clear is released only while the enable's next value is 0.
set_input_delay 0 -clock refclk [get_ports {win late clk_valid}]
set_max_delay [expr 0.5 * $ref_period] -from [get_ports {win late clk_valid}]
set_false_path -hold -from [get_ports {win late clk_valid}]

# APB on refclk
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  [expr 0.2 * $ref_period] -clock refclk $apb_inputs
set_output_delay [expr 0.2 * $ref_period] -clock refclk [get_ports {prdata[*] pready pslverr}]

# codes and status
set_output_delay [expr 0.2 * $ref_period] -clock refclk \
    [get_ports {en cal lvl[*] b[*] t[*] p[*] s locked fail open pd}]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]

# crossings
# Gray counts cross both ways through two flops, so only their skew counts: each
# crossing path must arrive within the fastest feedback period, with no hold check.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb]     -to [get_clocks refclk]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks refclk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]     -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks fb]

# A stopped reference drops en, locked and open from the feedback domain at
# once, with no reference edge to time it against.
set_false_path -from [get_clocks fb] -to [get_ports {en locked open}]

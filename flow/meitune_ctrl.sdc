# meitune_ctrl constraints

# Clocks
# fb is the DTC output at its fastest, modulus 8 in the highest band (1.45 GHz / 8). Its high time
# is set by the converter's hold timer, not by the period: at least 1.6 ns, and up to 3.9 ns at ss.
# The late source latency on the falling edge covers the longer pulse for paths that start there.
set ref_period 10.0
set fb_period 5.5
set fb_high 1.6

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]
set_clock_latency -source -fall -late 2.3 [get_clocks fb]
set_clock_latency -source -fall -early 0.0 [get_clocks fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port
# The host launches and captures on ref_clk and takes 30 % of the period on each side, which
# leaves 4 ns for the read path from address to read_data.
set bus_in [get_ports {address write_data write}]
set_input_delay -clock ref_clk -max 3.0 $bus_in
set_input_delay -clock ref_clk -min 0.5 $bus_in
set_output_delay -clock ref_clk -max 3.0 [get_ports read_data]
set_output_delay -clock ref_clk -min 0.0 [get_ports read_data]

# Sequencer controls, band, pump trim and sense code
# These set analog levels with no capture edge, so they only need to settle within half a period.
set controls [get_ports {en_bias en_vco fast en_cp preset b t s}]
set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] $controls
set_output_delay -clock ref_clk -min 0.0 $controls

# Sampler output
# q settles 0.47 to 1.47 ns after the DTC edge for a lead of 1 ps or more, and is captured on the
# falling fb edge.
set_input_delay -clock fb -max 1.47 [get_ports q]
set_input_delay -clock fb -min 0.47 [get_ports q]

# Modulus bits
# The MMD loads p on m1, about 4.07 ns after its own edge at 1.23 GHz, and the DTC takes up to
# 2.66 ns of that at code 255 at ss, so p must settle 0.83 ns after the fb edge at the pin.
set_output_delay -clock fb -max [expr {$fb_period - 0.83}] [get_ports p]
set_output_delay -clock fb -min 0.0 [get_ports p]

# Converter code, bypass and sampler trim
# These must settle before the next divider edge reaches the DTC, which can come 2.66 ns less than
# a period after fb, and 0.3 ns is kept for the converter's own setup.
set dtc_pins [get_ports {d byp o}]
set_output_delay -clock fb -max 2.96 $dtc_pins
set_output_delay -clock fb -min 0.0 $dtc_pins

# Asynchronous inputs
# rst_n is an asynchronous reset that ref_reset releases, and lock and hi each enter a two-flop
# synchroniser. They are given ref_clk with no delay only so that a bound of one reference period
# applies to their routes.
set async_in [get_ports {rst_n lock hi}]
set_input_delay -clock ref_clk 0.0 $async_in
set_max_delay -ignore_clock_latency $ref_period -from $async_in
set_false_path -hold -from $async_in

# ref_clk to fb, synchronisers
# hold, the count window and the LMS enable enter two-flop synchronisers, and fb_run resets
# fb_reset, which releases on fb. A bound of one fb period limits the skew among them.
set fb_sync [get_cells {release_sync.meta* search.window_sync.meta* lms.enable_sync?0?* fb_reset.*}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to $fb_sync
set_false_path -hold -from [get_clocks ref_clk] -to $fb_sync

# ref_clk to fb, held settings
# The active FRAC, gain preset, int_mode and lms_mu change only while the fb side is in reset or
# held, and are first used two fb edges after the release passes release_sync, so they are
# bounded by two fb periods.
set held_words [get_cells {frac_active* g_preset* int_mode_active* lms_mu_active*}]
set_max_delay -ignore_clock_latency [expr {2 * $fb_period}] -from $held_words -to [get_clocks fb]
set_false_path -hold -from $held_words -to [get_clocks fb]

# fb to ref_clk, synchronisers
# running and lms_sat enter two-flop synchronisers.
set ref_sync [get_cells {search.busy_sync.meta* sat_sync.meta*}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $ref_sync
set_false_path -hold -from [get_clocks fb] -to $ref_sync

# fb to ref_clk, held and qualified words
# The count is held once running falls and is taken only when two reads agree, and G is taken
# only when two synchronised samples agree. One fb period of skew keeps a torn word from
# agreeing with itself.
set qualified [get_cells {search.sample* search.measured* g_meta*}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $qualified
set_false_path -hold -from [get_clocks fb] -to $qualified

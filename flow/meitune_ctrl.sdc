# meitune_ctrl constraints

# Clocks
# Sources of the numbers below:
# - DTC delay: 0.63 to 2.72 ns over corners and codes. 2.72 ns is its largest, code 255 at ss
#   (design review finding 68; finding 67's transistor run at ss, 1.71 V, 125 C gave 2.68 ns), and
#   0.63 ns its smallest, code 0 at ff (finding 67), which the bypass does not undercut.
# - DTC range, code 0 to 255: 1.6014 ns at ss (doc/dtc-linearity.md, sweep table, row ss).
# - div to m1: 4.31 ns at tt, 4.37 ns at ss (1.71 V, 125 C) and 4.27 ns at ff, MMD clock at
#   1.23 GHz (transistor runs of the MMD and DTC, design review finding 67). m1 rises five MMD clock
#   periods after div (cells/mmd.spice, doc/failures/div-modulus-latency.md), so the remainder,
#   4.27 - 5 / 1.23 GHz = 0.205 ns at ff, is the cells' own delay and 1.27 GHz gives
#   0.205 + 5 / 1.27 GHz = 4.14 ns at ff (4.24 ns at ss, 4.18 ns at tt). The smallest, ff, is used.
#
# fb and div run at the shortest fb period in lock: a carry cycle of modulus 12 at 1.27 GHz
# (9.449 ns) less a full code drop at ss (1.601 ns), 7.85 ns. div's own shortest period in lock is
# modulus 11 at 1.27 GHz, 8.66 ns, so taking 7.85 ns for div as well is on the safe side.
# The accumulator, product, code and LMS run only in lock, since band search holds them.
set ref_period 10.0
set fb_period 7.85
set div_period $fb_period
# Band search runs the fb side at modulus 8 in the highest band (1.45 GHz / 8).
set search_period 5.5
# fb's high time is set by the converter's hold timer, not by the period: at least 1.6 ns, and up
# to 3.9 ns at ss. The late source latency on the falling edge covers the longer pulse for paths
# that start there.
set fb_high 1.6
set fb_high_extra 2.3
set dtc_max 2.72
set dtc_min 0.63

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period -waveform [list 0 [expr {$div_period / 2}]] [get_ports div]
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]

# fb is div delayed by the DTC. fb carries the DTC's largest delay as its source latency, equal
# early and late, so that fb to fb paths see no spread, and the fb to div crossing (carry_next,
# hold_fb and fb_rst_n into the p register) is timed for setup with fb launched 2.72 ns after div.
# For hold the crossing takes the DTC's smallest delay: the extra hold uncertainty from fb to div
# moves fb's launch back from 2.72 ns to 0.63 ns after div.
set_clock_latency -source $dtc_max [get_clocks fb]
set_clock_latency -source -fall -late [expr {$dtc_max + $fb_high_extra}] [get_clocks fb]
set_clock_latency -source -fall -early $dtc_max [get_clocks fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -from [get_clocks fb] -to [get_clocks div] -setup 0.2
set_clock_uncertainty -from [get_clocks fb] -to [get_clocks div] -hold [expr {0.05 + $dtc_max - $dtc_min}]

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
# p is launched on div and must settle at the MMD's modulus register before m1 rises, 4.14 ns after
# div at 1.27 GHz (ff, see Clocks), less that register's setup. mmd_flop is a dynamic flop whose
# setup was not measured; 0.15 ns is allowed for it. The external delay is taken from the next div
# edge, and timing adds the p register's clock to Q and the clock tree itself.
set mmd_load 4.14
set mmd_setup 0.15
set_output_delay -clock div -max [expr {$div_period - ($mmd_load - $mmd_setup)}] [get_ports p]
# The previous cycle's load is 3.5 ns behind, so any p after the div edge holds.
set_output_delay -clock div -min 0.0 [get_ports p]

# Converter code, bypass and sampler trim
# These must settle before the next divider edge reaches the DTC, which comes the DTC's largest
# delay (2.72 ns at ss) less than a period after fb, and 0.3 ns is kept for the converter's own
# setup (the allowance of the earlier constraints; no transistor run measures it).
set dtc_setup 0.3
set dtc_pins [get_ports {d byp o}]
set_output_delay -clock fb -max [expr {$dtc_max + $dtc_setup}] $dtc_pins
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
# fb_reset, which releases on fb. A bound of one fb period at the search rate limits the skew
# among them.
set fb_sync [get_cells {release_sync.meta* search.window_sync.meta* lms.enable_sync?0?* fb_reset.*}]
set_max_delay -ignore_clock_latency $search_period -from [get_clocks ref_clk] -to $fb_sync
set_false_path -hold -from [get_clocks ref_clk] -to $fb_sync

# ref_clk to fb, held settings
# The active FRAC, gain preset, int_mode and lms_mu change only while the fb side is in reset or
# held, and are first used two fb edges after the release passes release_sync, so they are
# bounded by two fb periods at the search rate. int_mode also reaches the p register on div.
# Hold preloads FRAC into the accumulator on every held edge. The sequencer keeps hold for a
# reference cycle after it loads FRAC, so the last held edge comes at least 10 ns and one fb
# period after the load, and the same bound covers the preload.
set held_words [get_cells {frac_active* g_preset* int_mode_active* lms_mu_active*}]
set_max_delay -ignore_clock_latency [expr {2 * $search_period}] -from $held_words -to [get_clocks {fb div}]
set_false_path -hold -from $held_words -to [get_clocks {fb div}]

# fb to ref_clk, synchronisers
# running and lms_sat enter two-flop synchronisers.
set ref_sync [get_cells {search.busy_sync.meta* sat_sync.meta*}]
set_max_delay -ignore_clock_latency $search_period -from [get_clocks fb] -to $ref_sync
set_false_path -hold -from [get_clocks fb] -to $ref_sync

# fb to ref_clk, held and qualified words
# The count is held once running falls and is taken only when two reads agree, and G is taken
# only when two synchronised samples agree. One fb period of skew keeps a torn word from
# agreeing with itself.
set qualified [get_cells {search.sample* search.measured* g_meta*}]
set_max_delay -ignore_clock_latency $search_period -from [get_clocks fb] -to $qualified
set_false_path -hold -from [get_clocks fb] -to $qualified

# fb paths that run during band search
# The search counter, the fb-side synchronisers, the hold fan-out from release_sync, the resets
# from fb_reset and the preset load run while fb is at modulus 8 in the highest band, so they are
# bounded at that period, with the clock tree included (fb's source latency cancels). Only
# endpoints on fb are bounded here: the same registers into the p register on div are the fb to
# div crossing above.
set search_regs [get_cells {search.count* search.running* search.window_sync.* release_sync.* fb_reset.* lms.enable_sync* lms.preset_loaded*}]
set_max_delay $search_period -from $search_regs -to [get_clocks fb]
set_max_delay $search_period -from [get_clocks fb] -to [get_cells {search.count* search.running* search.window_sync.* release_sync.* lms.enable_sync* lms.preset_loaded*}]

# Inputs of the cocotb logic tests

# Accumulator sequence: the four jitter words and the near-integer spur word
[accumulator]
words = [0x5A3D, 0x7000, 0x9000, 0xA5C3, 0x8148]
cycles = 32768

# Gain loop
# g_true is the DTC steps in one output period. Every gain case must end within
# tolerance_pct of it after its cycle count.
[gain]
g_true = 180.0
mu = 7
tolerance_pct = 1.0
noise_ps = 0.3

[[gain.case]]
name = "high"
frac = 0x9000
start = 1.10
cycles = 4000

[[gain.case]]
name = "low"
frac = 0x9000
start = 0.90
cycles = 4000

[[gain.case]]
name = "offset"
frac = 0x9000
start = 1.10
cycles = 6000
offset_ps = 8.0

# Offset past the 4-bit trim's reach of 20 ps
[[gain.case]]
name = "offset_wide"
frac = 0x9000
start = 1.10
cycles = 6000
offset_ps = -30.0

[[gain.case]]
name = "near_integer"
frac = 0x8042
start = 1.10
cycles = 160000

[[gain.case]]
name = "tree_short"
frac = 0x9000
start = 1.10
cycles = 4000
q_delay_ps = 300

[[gain.case]]
name = "tree_long"
frac = 0x9000
start = 0.90
cycles = 4000
q_delay_ps = -400

# meitune_ctrl closed around the plant of plant_tt.toml
# Lock is timed from reset to STATUS.lock, and the phase error and G are checked after
# settle_cycles reference cycles in lock.
[control]
lock_limit_us = 25.0
settle_cycles = 2000
error_rms_ps = 10.0
gain_tolerance_pct = 2.0

# The plant's sense cell reads low for this many reference cycles after en_bias rises, as it
# would while the bias current is still rising
sense_start_cycles = 90

# Oscillator scales that put 1.2 GHz outside every band, varactor included
fast_plant = 1.35
slow_plant = 0.75

# A plant scaled so that band 0 counts this far below the target at the reset FRAC, within
# the 12-count bound while band 1 is beyond it
band0_short_counts = 10

# The pump trim alone with a longer wait before each sample of hi, and the threshold codes of
# its sense stand-in
trim_settle_cycles = 100
trim_thresholds = [6, 11, 3]

# A converter too short for the period, and the cycles allowed for G to reach its top
short_dtc = 0.3
short_dtc_cycles = 40000

# Pump-trim tracking in integer mode, cold then back at 27 C
trim_temps_c = [-20.0, 27.0]
trim_cycles = 13000

# Reference frequency steps in a share of its frequency: within the varactor both ways, and
# beyond it
small_step = 0.02
large_step = 0.15

# Override cases, run cold so that the measured pump trim is off its reset value, and a band
# that the varactor cannot reach
override_temp_c = -40.0
far_bands = 16

# Cases that fail today and are kept as listed misses (test names)
[expected_miss]
tests = []

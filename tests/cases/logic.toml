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

# Cases that fail today and are kept as listed misses (test names)
[expected_miss]
tests = []

# Flow: feedback-side logic at 180 MHz

The feedback side of `meitune_ctrl` runs on the DTC output, which the SDC sets at 5.5 ns for modulus 8
in the highest band. On the routed netlist of ad1464a the worst setup slack was -11.06 ns at the slow
corner (ss, 100 C, 1.60 V, 5 % derate). The sign sampled on the falling fb edge went through the 37-bit
gain add and its saturation before the next rising edge, the residue times G product (15 by 14 bits) sat
between two fb registers, and the accumulator's 16-bit add and the residue step were mapped as ripple
chains of `maj3` cells at 0.8 to 0.9 ns a bit. This is the third try, after the ripple full adders and the
wrapped prefix operators of `flow-adder-chains.md`.

## Change

- `rtl/prefix_add.sv` gives Kogge-Stone carries for the accumulator, the residue step, the product's last
  add and both halves of the gain add.
- `frac_acc` sums two edges ahead of p. After reset or hold its `ahead` register is not yet loaded, and
  the word itself, which is one sum from residue 0, stands in for it.
- The product takes two edges. The residue two edges ahead is recoded in radix 4, a carry-save tree
  reduces the nine rows to two words, and the second edge keeps only the carry of the low 20 bits while
  both sums of bits 28 to 20 are formed and limited to 255. G for the product is registered an edge early.
- The LMS update takes three edges after the falling-edge sample: the sign and its step are registered,
  the addend is formed, and the low 18 bits of G add it while the high 17 bits take its carry an edge
  later and saturate. lms_sat is registered from the G word, and the offset moves an edge after its sign.

The mirror in `model/logic.py` follows every register. The cocotb cases and the mirror's comparison with
`meitune_ctrl` pass (make unit, 408 passed), and the planted dropped carry still fails 14 of 28 logic
cases. In `loop_logic`, which leaves reset without hold, the code after the second edge is 0 where it was
the product of the word and the preset, because the product's G register starts at 0. That edge comes
before the anchor of every co-simulation, so no compared edge carries it.

## Result

`make flow` on 40912f3 (4 threads, run by hand): worst setup slack -2.18 ns at the slow corner and
-0.35 ns at the fast corner, hold +0.100 ns, no router, DRC, LVS or antenna violation. The logic's power
at its workload rose from 5.35 to 7.69 mW, since the flops went from 429 to 567 and clock and sequential
power are 3.4 mW each.

| endpoint | slack at the slow corner (ns) | cause |
|---|---|---|
| p[1:0] outputs | -2.18 | launched from fb, while the MMD loads p 0.83 ns after fb at code 255 |
| product words (`lms.partial`) | -2.07 | the `loaded` select fans out to the recoder and the adder |
| G high half, its carry | -1.64 | 19-bit add with saturation |
| accumulator `ahead` | -1.54 | the `loaded` select ahead of the 16-bit add |
| G low half | -1.46 | 18-bit add from the addend register |
| code d | -1.06 | 20-bit carry and the select of the high sums |
| residue step | -0.92 | 16-bit subtract |
| o, d, byp outputs | -0.50 to -0.12 | 1.3 to 1.45 ns of clock tree at the slow corner |

The p outputs need p launched from div, from a sum one edge further ahead, with the fb to div and div to
p crossings constrained by the DTC's largest delay. The internal paths need the `loaded` select out of
the adder's loop (a preload during hold, which the co-simulation top must then also apply) and one more
register in the product and in each gain half.

## Fourth try: constraints at the rates the paths run, p on div (finding 68)

`flow/meitune_ctrl.sdc` now times fb and div at 7.85 ns, the shortest fb period in lock (a carry cycle of
modulus 12 at 1.27 GHz, 9.449 ns, less the DTC's code 0 to 255 range at ss, 1.601 ns from
`doc/dtc-linearity.md`). fb carries the DTC's largest delay, 2.72 ns at ss, as a source latency equal
early and late, so fb to fb paths keep no spread, and the fb to div crossing into the p register is timed
for setup with fb launched 2.72 ns after div. For hold, an inter-clock hold uncertainty from fb to div of
0.05 + 2.72 - 0.63 ns moves that launch back to 0.63 ns, the DTC's smallest delay (code 0 at ff,
finding 67). The reports show both: carry_next into p at the slow corner is launched at
2.72 + 1.39 ns of fb tree and captured at 7.85 + 0.63 ns of div tree, and at the fast corner the hold
check adds 2.14 ns to the div edge. The paths that run during band search (search counter, fb-side
synchronisers, the hold fan-out from release_sync, the resets from fb_reset, the preset load) are bounded
at 5.5 ns with set_max_delay into fb endpoints; into the p register they are the crossing above. p has an
output delay on div of 7.85 - (4.14 - 0.15) ns: div to m1 at 1.27 GHz is 4.14 ns at ff (finding 67's
4.27 ns at 1.23 GHz less five MMD clock periods, plus five at 1.27 GHz; 4.24 at ss, 4.18 at tt), and
0.15 ns is allowed for the setup of `mmd_flop`, which no run has measured. d, byp and o have 2.72 ns plus
0.3 ns for the converter's setup (the earlier allowance, also not measured). The 2.72 ns is finding 68's
figure; finding 67's transistor run gave 2.68 ns at ss (1.71 V, 125 C), so 2.72 ns is on the safe side.

Each try, routed, timed by `flow/flow.py` at each corner on its own with the 5 % derate (slack in ns):

| try | change | setup slow | setup fast | hold slow | hold fast | router, DRC, LVS, antenna | power (mW) |
|---|---|---|---|---|---|---|---|
| 4a (328c89a SDC on 71100a1 RTL) | new constraints only | -2.77 | -1.00 | +0.30 | +0.11 | 0, 0, 0, 0 | 6.26 |
| 4b (c269129) | int_mode into div bounded as a held word, accumulator preloaded in hold, gain high half by carry select | +0.014 | +0.219 | +0.233 | +0.077 | 0, 0, 0, 0 | 6.42 |
| 4c (3bad842) | band search's reference-side bank on the kit's clock gate (below) | +0.301 | +0.225 | +0.053 | +0.038 | 0, 0, 0, 0 | 5.62 |

Try 4a, endpoint groups at the slow corner:

| endpoint | slack | cause |
|---|---|---|
| p register D (div) | -2.77 to -2.55 | int_mode_active (ref_clk) into p: the held-word bound named only fb as its target, so the path was timed ref_clk to div |
| lms.gain_high (fb) | -0.34 to -0.16 | the registered low-half carry entered the high half's prefix adder as its carry in, which ABC mapped as a maj3 ripple |
| p outputs (div) | +1.38 | |
| everything else | >= 0 | the product and the accumulator, which failed at 5.5 ns, pass at 7.85 ns |

The loaded select that the third try named did not show at 7.85 ns after routing (it did at global
routing, lms.partial -0.59 ns), and was taken out anyway as planned: in `meitune_ctrl` hold loads the word
into `ahead`, which is the value one sum from residue 0, so `residue_ahead` is `ahead` itself and no select
sits in the adder's loop or before the recoder. Every reset of the fb side is followed by hold (release_sync
resets to hold), so the sequence after reset is unchanged. `loop_logic`, which ties hold to 0, keeps the
select through the parameter `PreloadInHold = 0` (the default, which the accumulator's own cocotb cases
also use), so its behaviour after reset is unchanged. The mirror (`model/logic.py`) preloads in hold and
has lost `loaded`. The gain's high half forms both sums (carry in 0 and 1) and both saturations, and the
registered carry picks one. Unit tests, mirror and synthesis: 76 passed.

Try 4b, endpoint groups (worst five each):

| group | setup at slow | hold at fast |
|---|---|---|
| fb internal | lms.d[5] +0.01, lms.d[1] +0.06, lms.step[14] +0.10 | lms.step_taken +0.11, lms.high_addend +0.15 |
| fb to div, p register | p[2] D +1.10, p[0] D +1.97 (carry_next, hold_fb); recovery from fb_reset +2.07 | p D +1.23 to +1.33; removal +1.30 |
| p outputs (div) | +1.94 | +0.39 |
| d, byp, o outputs (fb) | o[1] +1.92 | |
| search-rate bounds and crossings (path delay) | search.measured +2.72; fb internal from the search registers >= +5.4 | |
| asynchronous (recovery, removal) | +2.07 | lms.step_taken reset +0.08 |
| ref_clk | en_bias +0.29 | lock_sync +0.14 |

The worst fb path is now the code d, the 20-bit carry and the select of the high sums, at +0.01 ns: no
margin, so a change elsewhere may need a register there (in try 4c it came out at +0.32 ns after
placement moved). The routed delays for the co-simulation are in `flow/delays.toml`, now from try 4c
(p after div 1.81 ns at the slow liberty, 0.91 typical, 0.58 fast; d, byp and o after fb 2.59, 1.40 and
0.94 ns; try 4b gave 1.76, 0.88, 0.56 and 2.58, 1.39, 0.93 ns).

### Logic power: clock gate on band search's idle bank (try 4c)

The reference side of band search (phase, timer, trial, band, window, counted, sample, measured, done,
fail, run_seen: 48 flops) keeps every value while phase is Idle, run equals run_seen, and done and window
are low, which is its state through lock. Its clock now goes through `rtl/clock_gate.sv`: with
`MEITUNE_KIT_CELLS` (set in `flow/config.mk` with `VERILOG_DEFINES`, and the cell blackboxed for slang with
`SYNTH_SLANG_ARGS`) it is the kit's `sky130_fd_sc_hd__dlclkp_1`; without it (Icarus, the generic synthesis
check) the enable is taken on the falling edge, which gives the same gated edges. The kit names the cell
with its drive, `dlclkp_1`; `dlclkp` alone does not elaborate. Unit tests, mirror and synthesis: 76 passed.

`make flow` at this commit (3 threads): setup +0.301 ns slow, +0.225 ns fast; hold +0.053 ns slow,
+0.038 ns fast (removal of search.timer's reset, the new worst hold); router, DRC, LVS and antenna 0.
Worst setup per group at the slow corner: fb accumulator.carry_ahead +0.32, div p[2] D +1.52, p outputs
and d/byp/o outputs above +1.9, path delay (search rate) +2.65, asynchronous +1.94, ref_clk `fast`
+0.30. Logic power at the workload 5.62 mW (from 6.42 mW in try 4b): sequential 2.62, clock 2.33,
combinational 0.68 mW, still above the 3 mW stretch budget. The registers bank and the sequencer are the
next reference-side banks that sit idle in lock.

### Try 4d: the preload's word, and one thread

A review of try 4c found that with band_ovr set and the pump trim already measured, the sequencer loaded
FRAC and dropped hold on the same reference edge, so the last held fb edge could be the first to preload the
new word and the first sum came one modulus-8 period later, 6.5 ns in bypass, where the flow times that path
at 7.85 ns. A bound of 5.5 ns from `frac_active` to the accumulator's `ahead` and `carry_ahead` also timed
FRAC through the adder, which is static while the sums run, and failed at -1.13 ns at the slow corner (flow
run by hand on one thread, 05249db), with the gain's `high_carry` at -0.04 ns beside it. The sequencer now
keeps hold a reference cycle past the load (`tests/test_sequencer.py`), so every held edge after it preloads
the settled word and the held words' bound of two search periods covers the preload, and that bound was
dropped.

The flow bench runs on one thread, and the same tree routes differently on three: try 4c gave +0.301 ns of
setup on three threads. On one thread, as the bench runs it (54c376c, run by hand):

| try | setup slow | setup fast | hold slow | hold fast | router, DRC, LVS, antenna | power (mW) |
|---|---|---|---|---|---|---|
| 4d (54c376c, one thread) | +0.083 | +0.222 | +0.199 | +0.053 | 0, 0, 0, 0 | 6.02 |

`flow/delays.toml` was written again from this run (p after div 1.755, 0.875 and 0.558 ns at the slow,
typical and fast Liberty, and d, byp and o after fb 2.588, 1.397 and 0.934 ns).


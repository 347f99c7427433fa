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

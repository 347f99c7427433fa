# Sampler output glitched near its decision point

The dtc bench's check that q moves at most once a cycle read 0 at ss. In the failing cycle at ss and
125 C, with the reference 1 to 2 ps from the decision point, out_b fell to 0.86 V and out_a to 1.3 V
and both stayed there for about 300 ps. The reset buffer rose to 1.16 V and pulled q down to 0.71 V,
then out_a won, the set buffer fired, and q returned high 0.86 ns after the clock (hand run of the
sampler deck with inner nodes, schematic). Without device bypass the same glitch shows at tt.

The amplifier stalls because its inputs are still moving when it fires. Side b starts ahead, then datab
falls to ground and turns the side b pair device fully off, so out_b can neither fall further nor be
pulled up until out_a has fallen below the PMOS threshold through the weakly driven latch NMOS.

The following were tried and are not in the cell (hand runs `tr3.py`, `lead.py`, schematic):

| change | held | what went wrong |
|---|---|---|
| set and reset buffers skewed low (NMOS 1.68 um, PMOS 0.42 um) | 1 | unresolved cycles keep the old q, which reads as 3.5 ps of hysteresis at tt |
| each buffer's pull-up powered from the other output, then two inverters | 1 | 1.5 ps of hysteresis at ss, and q up to 1.7 ns late |
| the same with low-threshold latch PMOS | 1 | no hysteresis, but q up to 2.5 ns late at tt and ss |
| data and datab held above ground by a diode | 1 | works at tt, ss 125 C and ff, but at ss -40 C the floor sits at 0.76 V and q is stuck at 1 |
| datab alone held above ground by a diode | 1 | the decision point moves 41 ps between tt and ss -40 C |
| buffers with NMOS 0.84 um | 0 | resolve 0.72 ns at tt and 0.92 ns at ss, glitch remains |

The cell keeps the plain buffers. For leads at least 1 ps from the decision point q settled within
0.47 to 1.47 ns of the clock over the corners of bbpd-trim-span.md, so before the logic reads it on the
falling converter edge 1.6 ns or more later, but with little margin at ff and 125 C. The bench's check
still reads 0 at every corner except ss at -40 C.

# mmd: modulus applied one cycle late

## What was seen

A cycle-level model of the three cells was checked before any transistor run. In the first version each cell registered its swallow decision (E and p) in a separate flop, as in the usual 2/3 cell. With the p bits loaded into a register after the div edge, every cycle came out with the modulus of the previous cycle.

## Cause

The cells read p close to the start of the cycle they set, from 2 clk periods before to 1 clk period after m1 rises. No output edge of the chain then came early enough to leave 3 ns for the logic before the first read.

## Fix

The swallow term (E and p) was moved into the first stage of the count flop, so each cell reads p one of its own clock periods later, 2 to 5 clk periods after m1. The div edge is taken from the last cell's count flop, which rises 6 clk periods before m1, and the p register is loaded on m1. benches/divider.spice then gave the requested modulus in every cycle on transistors (schematic, modulus_errors = 0 at tt, ss and ff).

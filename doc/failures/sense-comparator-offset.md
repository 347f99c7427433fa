# Sense: comparator offset from its output level

The first comparator drove the enable gate straight from its mirror output. At balance that node sits
near the gate voltage of the PMOS load, well away from the gate's threshold, so the pair needed a
sizeable input difference before hi changed. The DC deck of the pump bench (schematic, by hand with the
sign-off corner models, both temperature ends of tt, ss and ff) placed the trip point 13 to 16 mV above
the target, about 3 % of I R, at every corner.

A second stage now copies the PMOS load and half the tail current, so it trips where the pair balances.
The same runs then bounded the offset within -4.7 and +4.8 mV, which is what the code spacing of the
replica allows those runs to resolve.

# Sampler slow near its decision point

The TSPC sampler took up to 1.5 ns to resolve q within 10 ps of its decision point, against 0.2 ns
for a clear decision (signoff sim dtc, tt, schematic, before this change). The loop holds the sampler
at that point, so q was often still moving when the logic read it. The sampler is now a sense
amplifier with a set-reset latch.

The first amplifier took its clock through a replica of the trim path. The replica's output inverter
drove the tail and the precharge devices slowly, so the amplifier fired 215 ps after the clock, and the
decision point sat at -68 ps of lead, outside the trim span (hand run `dtc.py --skip-sweep`, tt,
schematic). The clock now passes a weak inverter with a small MOS load and then a strong inverter.

A NAND latch driven directly by the amplifier outputs gave 2.5 ps of hysteresis. Leads from 1.5 to
3.5 ps decided 0 after q = 0 and 1 after q = 1 (signoff sim dtc, tt, schematic). The gate capacitance
of a NAND input depends on whether its series device is on, so each output saw a load set by q. Small
inverters now buffer both outputs into a NOR latch, and both presets gave the same decision at every
lead (hand run `sa.py`, tt, schematic). The inverters cost about 50 ps of clock to q.

The sampler still misses the 0.5 ns goal on one side. With the reference 1.24 ps ahead of the decision
point, q rose 0.66 ns after the clock, while 1.26 ps behind it q fell after 0.48 ns (signoff sim dtc,
tt, schematic). The complement input comes from an inverter on the true input, so near the decision
point a 1 is only reached once the true input has swung. Wider latch devices and stronger input
inverters did not shorten it (hand runs `sa.py`, tt, schematic).

# Oscillator: slow start cold at ss

At ss, 1.71 V and -40 C, start_us was 0.508 us against 0.5 us (schematic, signoff sim osc --corner ss).
The frequency was within 1 % after 0.2 us, but the amplitude was still rising at 0.5 us.

When en closes the foot switch, the tail source falls by about 0.6 V and its gate to source charge pulls
the tail gate down by 42 mV. The fast switch (XM8, nfet_01v8 w=2) has its source near 0.9 V, so cold at ss
it had almost no overdrive and the gate recovered through the 800 kOhm filter resistor instead.

XM8 is now nfet_01v8_lvt w=10. In a rerun of the same start deck the tail gate recovered within 0.1 us,
and frequency and amplitude were within 1 % after about 0.2 us (schematic, ss, -40 C).

# Loop: modulus read before the logic had set it

The first settling run with the transistor converter did not lock. The phase error swung by about 600 ps
with the 8-cycle period of FRAC 0x9000, and the cycles that should have been modulus 13 were one output
period short (loop bench, settling run at tt).

The behavioural MMD read its modulus bits three clk periods (2.5 ns) after its own edge. The converter
delays that edge by 1.4 to 2.8 ns and the logic adds 0.3 ns, so the new bits came after they were read. The
transistor MMD loads its bits five clk periods after its edge, which leaves room for the converter.

The fix makes the behavioural MMD read its bits five clk periods in, as the transistor MMD does. The
converter's delay at code 255 must stay below 2.8 ns at every corner so that the bits still arrive in
time.

Later the routed logic put p on its pin 2.81 ns after fb at the slow corner, and the converter and that
delay together passed the MMD's load at ss (`doc/failures/modulus-on-fb.md`). p is now registered on
div_out, so the converter's delay no longer stands between p and the MMD's load.

# DTC bow from the threshold inverter

With the ramp fixed, the delay from the input to the ramp crossing was linear, but the delay to the
output still bowed by about 3.6 ps from a best-fit line over codes 0, 64, 128, 192 and 255 (hand run
`bow.sh tt`, schematic). The threshold inverter needs a time that grows roughly as the square root of
the inverse ramp slope to swing its output, so its share of the delay is not linear in code. The
inverter was enlarged to 3.36/6.72 um with a minimum-size inverter after it, and a fixed load of four
16-finger units was added to the ramp node to narrow the range of slopes. The five-code residual fell
to 1.4 ps (same hand run, schematic).

The fixed load was later removed to meet the code-255 delay at ss, and the bow is now taken out by the
plate drivers (dtc-plate-driver-bow.md).

# Divider: finger width outside its model bin at ff and 125 C

The osc bench aborted at ff and 125 C with "u0 at current temperature is not positive" for
nshort_model.16 on the div2 latch pairs (schematic, hand run at ff, 1.89 V, 125 C, bands 0 and 31).

ngspice chooses the model bin from the total width w, but evaluates the model with the finger width
w/nf. The latch pairs were w=6 nf=2, so 3 um fingers ran on the 5 to 7 um bin, far outside its fit, and
the mobility went negative when hot.

Every multi-finger device in vco and div2 now has fingers of at least 7 um, so that w and w/nf fall in the
same bin, or a single finger. The same run then completed at ff and 125 C.

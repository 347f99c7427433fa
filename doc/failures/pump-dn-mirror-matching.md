# Matching of the down mirror

The first down mirror used 5/0.5 um NMOS units (2.5 um2 each). Five mismatch seeds of the pump bench
(schematic, tt, 1.8 V, 27 C) gave icp_dn_ua from 49.3 to 54.7 uA and mismatch_pct up to 8.4 %, while the
up source stayed within 49.6 to 52.1 uA. The lock offset spread from -30 to +37 ps.

The cause is the small gate area of the NMOS units next to the 20 um2 PMOS units. The units were made
10/1 um, which keeps their W/L for the headroom at 0.35 V and gives four times the area. The same five
seeds then gave 49.8 to 53.9 uA, mismatch_pct up to 5.9 % and lock offsets from -18 to +33 ps. The
spread of the lock offset (sigma 20 ps) is still far larger than the current mismatch explains, so the
small driver and switch devices are the next suspects.

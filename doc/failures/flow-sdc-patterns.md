# Flow: port and register patterns that matched the wrong objects

In the first run of the flow (`make -C $FLOW_HOME ... synth floorplan`, sky130hd, timed on
`2_floorplan.odb`) the output `preset` was timed against fb with the modulus budget and failed by
6.19 ns, and the LMS enable's first synchroniser stage was timed as a plain single-cycle path. The
SDC named the modulus bits as `p*`, which also matched `preset`, and the converter pins as `d* byp o*`
next to the reference-side controls as `b*`, which took `byp` into both groups. The register pattern
`lms.enable_sync\[0\]*` matched nothing, and OpenSTA only warned (STA-0349).

The SDC now names each bus by its base name (`p`, `b`, `d`), which OpenSTA expands to its bits, and
matches the bracket of a register name with `?` (`lms.enable_sync?0?*`). Every port and register
group in `flow/meitune_ctrl.sdc` was then listed in an OpenROAD session to confirm its members.

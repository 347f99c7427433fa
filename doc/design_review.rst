Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
again later from the specification alone. Each finding below is a case that fails without its fix. The
last column names the test or run that covers it, or says that the part is still to be built. Every open
part is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The tail-bias filter of the oscillator (pole below 100 kHz) is only about 60 % charged when band
       search starts 1.5 us after enable. The first trials count nothing, the upper bits clear, and the
       search ends in a band that no word can lock.
     - blocking
     - The ``fast`` pin of the vco shorts the filter resistor while the oscillator starts. Search starts
       0.5 us after enable.
     - osc bench, ``start_us`` (row osc_start at both temperature ends). The model's lock time is still to
       be built.
   * - 2
     - With 1.8 % of varactor range on a side, a search at -40 C followed by heating to 125 C drives the
       tune voltage past 1.45 V.
     - blocking
     - At least 3.2 % of f on each side of vdd/2, at every corner and temperature end.
     - osc bench prints ``var_low_pct`` and ``var_high_pct``. The sweep rows of the model are still to be
       built.
   * - 3
     - A 64-cycle count window at modulus 8 is 1.05 % a count, more than one band step, so a word near a
       band edge can leave lock 1 % from the preset.
     - serious
     - Every search decision counts 256 reference cycles (0.26 % a count).
     - Band search logic and the lock_time row (model) are still to be built.
   * - 4
     - Sign LMS written as G += mu sgn(e)(r - 1/2), with q = 1 for a late edge, raises a gain that is
       already high.
     - blocking
     - The update lowers G for a late edge at a large residue step (see 11 for the regressor).
     - cocotb ``gain_from_high`` and ``gain_from_low`` in ``tb/``. Row frac_spur (model) is still to be
       built.
   * - 5
     - The pump balances charge a few ps away from the sampler's decision point, so every sample has one
       sign and the gain update stalls. At FRAC 0x8000 the residue never changes and G drifts.
     - serious
     - An offset loop trims a 4-bit delay on the sampler's reference input. The gain update holds while
       FRAC[14:0] is zero.
     - cocotb ``offset_loop`` (8 ps offset) and ``gain_holds``.
   * - 6
     - A DTC code clocked by the MMD output changes while its own edge is still in the chain, so the edge
       leaves about 100 ps early.
     - serious
     - Residue, code and modulus are registered on the DTC output edge.
     - dtc bench (each code step lands 0.2 to 0.7 ns after its output edge, or the bench fails), and the
       loop bench's settling and transistor runs.
   * - 7
     - A lock detector that only samples up at the reference plus 1 ns always reads a leading feedback edge
       as inside, so a loop 1 % fast is declared locked.
     - serious
     - A second flop samples dn at the feedback edge plus the same delay, and q is high when either is.
     - lockdet bench (window both ways). The cocotb cases of a leading and a lagging frequency error are
       still to be built.
   * - 8
     - Pump current times filter resistance varies by 2.3 to 2.7 between corner and temperature pairs, more
       than the bandwidth rows allow, and 60 degrees of margin gives 2.2 dB of peaking.
     - blocking
     - Zero at a fifth and pole at five times the 1.9 MHz crossover. A 4-bit pump trim from 0.5 to 2 of
       nominal, set from G.
     - The pump trim is in ``cp``. Its control from G and the bandwidth rows (model) are still to be
       built.
   * - 9
     - A bow-shaped INL of 4 ps gives a -38 dBc fractional spur at 1.201 GHz, with no room left.
     - serious
     - INL budget of 2.5 ps.
     - dtc bench ``inl_ps``, stretch row dtc_inl_mismatch (five seeds). Row frac_spur (model) is still to
       be built.
   * - 10
     - A 100 uA pump with the wider varactor needs C1 near 47 pF.
     - minor
     - 50 uA pump, C1 at most 40 pF.
     - ``cells/lpf.spice`` (C1 is 30.5 pF for K_vco of 435 MHz/V, pump bench at tt).
   * - 11
     - At FRAC 0x8042 with G 10 % high, the residue ramps for 497 cycles and wraps. The loop tracks the
       ramp, so the sampler sees the transient after each wrap, which is nearly opposite in phase to
       r - 1/2. G runs to its rail, and the offset loop makes it worse.
     - blocking
     - The regressor is the residue step r[k] - r[k-1], whose large term is the wrap and has the right sign
       at every fraction.
     - ``tb/test_regressor.py`` shows r - 1/2 running to the rail at 0x8042 and 0x8148 in the Python
       stand-in. cocotb ``near_integer_word`` converges on the RTL. Both run as the rows lms_cases and
       lms_cases_run. The model runs at 1.2002 GHz are still to be built.
   * - 12
     - The sampler and the logic use the same DTC edge. With no clock-tree delay the logic takes the old q,
       and with a tree longer than the sampler's clock-to-q it takes the new one, so q can be paired with
       the wrong residue and G runs to a rail at 1.1705 and 1.2295 GHz.
     - serious
     - q is captured on the falling DTC edge and paired with the residue of the edge that made it.
     - cocotb ``clock_tree_short`` and ``clock_tree_long`` (rows lms_cases and lms_cases_run). These
       converge with the wrong pairing too, so they do not show the race. The dtc bench checks that the
       DTC output stays high at least 1.6 ns (``out_high_ns``). The flow constraint on q is still to be built.
   * - 13
     - In integer mode, or at the reset word 0x8000, LMS never runs, so the pump trim that follows G keeps
       its typical value and the bandwidth leaves 1.2 to 3 MHz at some corners.
     - serious
     - The pump trim must come from a measurement that runs in every mode. The bandwidth figures must
       include integer mode and 0x8000 with the trim that is actually applied.
     - Still to be built (sequencer, registers and model).
   * - 14
     - A write of FRAC from 1.1705 to 1.2295 GHz while locked needs a new band. Without a new search the
       tune voltage rails and the loop never locks again, while LMS drifts.
     - serious
     - A FRAC write restarts from band search, with LMS held and G kept until lock returns.
     - Still to be built (sequencer), with a cocotb case that steps between both ends of the range.
   * - 15
     - With the two-run fallback, a power figure over the last 1 us can only come from the settling run,
       whose behavioural oscillator and dividers draw nothing, so 10.8 mW goes missing.
     - serious
     - The whole transistor loop is too slow, so the loop bench uses the two runs. ``power_mw`` comes from
       the run on transistors alone, averaged over whole reference cycles, and the bench stops with an
       error when that run's deck holds a behavioural element.
     - loop bench (``power_mw``, row power).

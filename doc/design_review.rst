Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
again later from the specification alone. Findings 16 to 24 came from reading the first transistor cut and
its sign-off run. Findings 25 to 30 came from a review of the changed plan (the replica pump trim, the 5-bit
sampler trim, the search and lock rules, and the behavioural oscillator of the settling run) by a reviewer
who had only the requirements and that plan. Finding 44 came from a clean-clone CI run on a second machine,
and keeps the plan's own number. Findings 45 to 53 came from a review of the benches as changed for it (the
loop bench's fit, the settling run's step on lock and shorter window, the comparison cycle by cycle, the dtc
bench's two forms and the pump and trim benches) by a reviewer who had only the requirements and that plan,
worked by hand without simulation. Findings 54 to 61 came from a review, in the same way, of the loop bench
as changed again (the transistor run's start from a run of the tank alone, its 8 ps step, the model's
start state averaged over the gate ripple, and the settling run's step on an 8-cycle mean). Each finding below is a case that fails without its fix. The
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
     - osc bench, ``start_us`` (row osc_start at both temperature ends), and the model's ``lock_time_us``
       (row lock_time), which starts from enable with the fitted start time.
   * - 2
     - With 1.8 % of varactor range on a side, a search at -40 C followed by heating to 125 C drives the
       tune voltage past 1.45 V.
     - blocking
     - At least 3.2 % of f on each side of vdd/2, at every corner and temperature end.
     - osc bench prints the varactor range on each side. Rows sweep_locked, sweep_vtune_low and
       sweep_vtune_high (model, a search at each temperature end and a sweep to the other).
   * - 3
     - A 64-cycle count window at modulus 8 is 1.05 % a count, more than one band step, so a word near a
       band edge can leave lock 1 % from the preset.
     - serious
     - Every search decision counts 256 reference cycles (0.26 % a count).
     - ``rtl/band_search.sv``, cocotb cold starts at the four jitter words (logic bench), row lock_time
       (model).
   * - 4
     - Sign LMS written as G += mu sgn(e)(r - 1/2), with q = 1 for a late edge, raises a gain that is
       already high.
     - blocking
     - The update lowers G for a late edge at a large residue step (see 11 for the regressor).
     - cocotb ``gain_from_high`` and ``gain_from_low`` in ``tb/``, and row frac_spur (model, after LMS).
   * - 5
     - The pump balances charge a few ps away from the sampler's decision point, so every sample has one
       sign and the gain update stalls. At FRAC 0x8000 the residue never changes and G drifts.
     - serious
     - An offset loop trims a delay on the sampler's reference input (5 bits since finding 16). The gain
       update holds while FRAC[14:0] is zero.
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
     - lockdet bench (rows lockdet_window_low and lockdet_window_high), and the logic bench's
       ``loss_of_lock`` case with a reference step either way.
   * - 8
     - Pump current times filter resistance varies by 2.3 to 2.7 between corner and temperature pairs, more
       than the bandwidth rows allow, and 60 degrees of margin gives 2.2 dB of peaking.
     - blocking
     - Zero at a fifth and pole at five times the crossover. A 4-bit pump trim from 0.5 to 2 of nominal,
       set from a replica of I_cp R (see 13 and 21).
     - Rows bw_low, bw_high and peaking (model, every band, both temperature ends, the far end of each
       sweep, fractional and integer mode and 0x8000).
   * - 9
     - A bow-shaped INL of 4 ps gives a -38 dBc fractional spur at 1.201 GHz, with no room left.
     - serious
     - INL budget of 2.5 ps.
     - dtc bench ``inl_ps``, stretch row dtc_inl_mismatch (five seeds), and row frac_spur (model, from the
       fitted per-code table).
   * - 10
     - A 100 uA pump with the wider varactor needs C1 near 47 pF.
     - minor
     - 50 uA pump. C1 was later allowed up to 100 pF (see 17).
     - ``cells/lpf.spice`` (C1 is 92 pF, model fit at tt).
   * - 11
     - At FRAC 0x8042 with G 10 % high, the residue ramps for 497 cycles and wraps. The loop tracks the
       ramp, so the sampler sees the transient after each wrap, which is nearly opposite in phase to
       r - 1/2. G runs to its rail, and the offset loop makes it worse.
     - blocking
     - The regressor is the residue step r[k] - r[k-1], whose large term is the wrap and has the right sign
       at every fraction.
     - ``tb/test_regressor.py`` shows r - 1/2 running to the rail at 0x8042 and 0x8148 in the Python
       stand-in. cocotb ``near_integer_word`` converges on the RTL. Both run as the rows lms_cases and
       lms_cases_run. Row frac_spur includes the model run at 0x8042 from a gain 10 % high.
   * - 12
     - The sampler and the logic use the same DTC edge. With no clock-tree delay the logic takes the old q,
       and with a tree longer than the sampler's clock-to-q it takes the new one, so q can be paired with
       the wrong residue and G runs to a rail at 1.1705 and 1.2295 GHz.
     - serious
     - q is captured on the falling DTC edge and paired with the residue of the edge that made it.
     - cocotb ``clock_tree_short`` and ``clock_tree_long`` (rows lms_cases and lms_cases_run). These
       converge with the wrong pairing too, so they do not show the race. The dtc bench checks that the
       DTC output stays high at least 1.6 ns (``out_high_ns``). The flow's constraint on q is not built yet.
   * - 13
     - In integer mode, or at the reset word 0x8000, LMS never runs, so the pump trim that follows G keeps
       its typical value and the bandwidth leaves 1.2 to 3 MHz at some corners.
     - serious
     - The pump trim comes from the sense cell, a replica of I_cp R against a fraction of vdd, which runs
       in every mode.
     - Logic bench ``integer_mode`` and ``band_override``. Rows bw_low, bw_high and peaking (model) with
       integer mode and 0x8000 at the trim that the logic applies.
   * - 14
     - A write of FRAC from 1.1705 to 1.2295 GHz while locked needs a new band. Without a new search the
       tune voltage rails and the loop never locks again, while LMS drifts.
     - serious
     - A FRAC write restarts from band search, with LMS held and G kept until lock returns.
     - Logic bench ``frac_step`` (0x5A3D to 0xA5C3 and back, G unchanged until lock returns).
   * - 15
     - With the two-run fallback, a power figure over the last 1 us can only come from the settling run,
       whose behavioural oscillator and dividers draw nothing, so 10.8 mW goes missing.
     - serious
     - The whole transistor loop is too slow, so the loop bench uses the two runs. ``power_mw`` comes from
       the run on transistors alone, averaged over whole reference cycles, and the bench stops with an
       error when that run's deck holds a behavioural element.
     - loop bench (``power_mw``, row power).
   * - 16
     - The first pump balanced charge -24 to +25 ps from zero over five seeds at tt, while the sampler trim
       spanned only +-20 ps. The offset loop rails, every sample has one sign and G stalls at its preset.
     - blocking
     - The sampler trim is 5 bits on a resistor-charged node. Its decision point moves 2.5 to 3.7 ps a code
       and reaches at least 35.7 ps on each side at every corner and temperature end (pump bench,
       schematic, after the units were shortened to 0.3 um, doc/failures/bbpd-trim-step.md). The balance offset itself was not reduced: it still spans -1 to
       +28 ps over five seeds at tt (pump bench), with the PFD's dn edge as the largest seed-to-seed term.
     - Project rows trim_margin and trim_step (trim bench, every corner and temperature end) and
       trim_margin_mismatch (pump bench, five seeds), both benches with the bbpd in them.
   * - 17
     - The first filter crossed over at 1.73 MHz, a closed-loop bandwidth of 2.82 MHz with 56 degrees, so a
       6 % rise in loop gain reached 3 MHz.
     - blocking
     - 50 uA, 9.84 kohm, 92 pF and 0.5 pF from the measured K_vco (399 MHz/V at the preset band, tt) and
       the pump current fed from the bias cell.
     - Rows bw_low, bw_high and peaking (model).
   * - 18
     - In the settling run the error held for about ten cycles after en, because the pump's mirror gates
       (about 6 pF) charged from a 10 uA leg.
     - serious
     - The mirrors stay biased while the pump is disabled, and switches between the sources and their
       cascodes block the current.
     - pump bench ``enable_ns`` (2 to 4.3 ns at every corner and temperature end), and the loop bench's
       ``settle_first_move_cycles``.
   * - 19
     - At ss the settling run ended 534 ps off with no lock, with G preset to the tt value. At ff the fit
       run's operating point never converged.
     - blocking
     - G stays preset from the DTC_GAIN register, and the settling run now locks at ss and ff. The
       transistor run starts from the top's operating point with the MMD held at rest and uic, since the
       MMD's clocked nodes leave the whole top without one at ff. The fits had run at 1.8 V at every
       corner and read the tank before its bank's switch nodes settled; both are mended in the benches.
       See ``doc/failures/loop-operating-point.md``, ``loop-ss-gain-preset.md``, ``loop-ff-start.md``,
       ``bench-supply.md`` and ``loop-tank-settle.md``.
     - Row lock at tt, ss and ff (loop bench, vco extracted, other blocks on their schematics; the ff
       start was mended under finding 36 of the plan).
   * - 20
     - CI took 57 minutes, most of it in the dtc code sweep and the loop's settling run.
     - serious
     - The dtc decks ran their transient twice and now run it once. The settling run integrates the
       oscillator's cycle count on a node and hands the logic only divided edges.
     - The CI run's time, printed by ``.ci/run``.
   * - 21
     - A pump trim set once at band search cannot follow temperature, and band_ovr skips the count.
     - serious
     - The sense-cell measurement repeats every 4096 reference cycles in every mode and moves icp_trim one
       code at a time.
     - Logic bench ``integer_mode`` (trim follows a temperature step both ways), rows bw_low, bw_high and
       sweep_locked (model, far end of each sweep).
   * - 22
     - A step in the settling run uses the same oscillator and divider fit as the model, so their errors
       cancel in the comparison.
     - serious
     - The step is also taken in the ten-cycle run on transistors alone, and step_mismatch_pct is the worse
       of the two.
     - Row step_agreement at tt, ss and ff (loop bench, vco extracted, other blocks on their schematics).
   * - 23
     - The pump bench fed the pump from a bench source, so the drift of I_cp R with temperature was never
       measured.
     - serious
     - The model bench measures the pump fed from the bias cell at -40, 27 and 125 C at every corner.
     - Rows bw_low and bw_high (model).
   * - 24
     - The osc and pump benches biased their blocks through resistors from vdd, so the oscillator's start
       was judged with about a quarter more tail current than the IP gives at ss and -40 C.
     - serious
     - Every block bench is fed from the bias cell.
     - osc rows (osc_start, range_low, range_high, band_overlap) at both temperature ends of every corner.
   * - 25
     - The pump trim first held a code while the replica's I R lay between its value at c and at c + 2, so
       it sat up to two codes below target. With 5 % low on vdd and K_vco falling at the lock point after a
       sweep, the loop gain could reach 0.6 of nominal, 1.1 MHz at ss.
     - blocking
     - The tracker tests c - 1 and c + 1, so the held code sits within one code of the target on either
       side. The sense target is 0.3 vdd: with the fits at the corner's own supply, 0.286 vdd left the
       narrowest loop at 1.18 MHz at ss and 1.71 V (doc/failures/sense-target.md). A 5-bit pump trim, a
       supply-independent reference and a K_vco count were not adopted, because the bandwidth rows are
       met without them (1.278 MHz at ff to 2.915 MHz at ss, model of the loop bench at each corner).
     - Logic bench ``pump_trim`` and ``integer_mode``, rows bw_low and bw_high (model, both trims the
       tracker can rest at).
   * - 26
     - A trim SAR started at enable decides its MSB while the bias current is still rising, so it can only
       err upward, and with band_ovr the loop closes before the SAR ends.
     - serious
     - The SAR starts when the 100-cycle bias wait ends. With band_ovr the loop closes only once it has
       finished.
     - Logic bench cold starts and ``band_override``.
   * - 27
     - The settling run has no CPU budget: 3.5 us at the whole loop's pace is over three hours.
     - serious
     - The oscillator's cycle count is integrated on a node and only divided edges reach the logic.
     - The loop bench's run time in CI.
   * - 28
     - A behavioural edge placed at the first time point after a threshold is late by up to a time step.
     - minor
     - The logic predicts each edge and toggles a spare bridge output around it, so the solver steps short
       there. Divider edges lie within 0.3 ps of the integrated phase on a test deck.
     - ``doc/failures/loop-settle-pace.md``, the settling run.
   * - 29
     - search_fail judged band 0 by band 1's count, so a word 1.85 % below band 0 was flagged although its
       varactor reaches 3.2 %.
     - minor
     - A result of 0 counts band 0 itself. One bound of 12 counts at both ends.
     - Logic bench ``search_fail``.
   * - 30
     - Under band_ovr, a retry after 4096 cycles without lock ran the search and replaced the forced band.
     - minor
     - Under band_ovr the retry presets vtune and closes again, with lol left set.
     - Logic bench ``band_override``.
   * - 44
     - On a clean clone of 6161696 on a second machine, ``.ci/run`` took about 105 minutes against CI's
       limit of 120 and sign-off failed. The loop bench passed sign-off's 75 minutes at every corner, so
       lock_typical and power gave no value, and the dtc sweep passed the bench's own 10-minute bound at ss.
       The scripts bounded their runs by wall clock, and the sign-off run's simulations summed to about
       590 CPU-minutes, so a slower machine, or one with fewer cores, could not land it.
     - blocking
     - No script bounds a run by wall clock. A run is bounded by its stop time and step, a search by its
       count, and sign-off's ``minutes`` on each bench is the one guard against a hang. The loop bench fits
       only what its runs use and leaves the model's figures to the model bench. Its settling run steps
       once lock has held and ends 60 cycles after the step, its transistor run starts from a settled run of
       the tank alone, and both runs are compared with the model cycle by cycle. The dtc bench takes the
       range from 18 codes at a corner and keeps the 256-code sweep for the INL on a mismatch sample, which
       runs only the converter. The pump bench runs only the parts that each of its rows reads, and the trim
       rows have a bench of their own.
     - ``.ci/run`` prints its time, the number of cores and the minutes of each bench's runs. The
       clean-clone run of 92a7009 took 54 min 57 s on 8 cores, with 281.8 minutes of sign-off runs against
       483.5 for 6161696 on the same machine. That is 58 %, not the half asked for (``sim_time`` in
       ``signoff/pending``).
   * - 45
     - The loop bench's minutes (130) exceed CI's 120-minute limit, so a hung loop run ends CI before sign-off's own guard names it. At twice the bench's time with every core busy the guard cannot sit below that limit, and a machine 1.7 times slower cannot finish the bench at all.
     - serious
     - The transistor run starts its tank from a run of the oscillator alone that has settled, so its 300 ns wait is gone, and the settling run steps about 50 cycles sooner. The loop bench took 25 to 30 minutes a corner with every core busy (clean-clone run of 92a7009), and its guard is 70 minutes.
     - The per-bench table of ``.ci/run``. CI's own time stays open, in ``signoff/pending`` (ci_time).
   * - 46
     - trim_margin_mismatch runs its five seeds at tt and 27 C only, where the plan asks for seeds at every corner and both temperature ends. At ff and 125 C the nominal margin is 68 %, and the seeds spread the balance by about 29 ps.
     - serious
     - Not built yet. The trim bench already makes only the servo and the sampler, so the row can read it at every corner and temperature end.
     - Open, in ``signoff/pending`` (trim_mismatch_corners).
   * - 47
     - The settling run's window after the step is 60 cycles, where the plan's definition of step_mismatch_pct asks for 1.5 us. At ff the largest gap fell in cycles 50 to 60, and a gap carried by the filter zero's slow tail peaks near R C1 (0.67 us at ff, 1.22 us at ss).
     - moderate
     - Not changed. In the runs with 150 cycles after the step no cycle past 60 exceeded the gap within 60 at tt, ss or ff (``doc/failures/loop-step-early.md``), so the window stays at 60 cycles until a run shows otherwise.
     - Open, in ``signoff/pending`` (settle_window). Row step_agreement.
   * - 48
     - The step is forced at cycle 200 at the latest, so a corner that enters the lock window only after cycle 136 is judged unlocked, although the lock-time budget allows settling for up to 3 us.
     - moderate
     - Not changed. The latest step is where the fixed step used to be, so no corner that locked before is judged otherwise.
     - Row lock at every corner.
   * - 49
     - The servo stops at 0.1 fC of residual charge a cycle, 1.6 to 2.5 ps of balance offset at tt, while the sampler's points are bisected to 0.195 ps. Near zero margin, where the servo stops moves trim_margin by up to about 11 points.
     - moderate
     - Not fixed. Correcting the last locked run's offset by its residual over the bracket's slope needs no extra run.
     - Open, in ``signoff/pending`` (servo_resolution).
   * - 50
     - The trim bench servos the pump with vtune at vdd/2, while the loop can lock anywhere from 0.35 to 1.45 V, where up/down mismatch times the reset width moves the balance by 4 to 12 ps.
     - moderate
     - Not built yet.
     - Open, in ``signoff/pending`` (trim_tune_ends).
   * - 51
     - The model's DTC table, which sets frac_spur, is built by the same bit-step table from 12 codes and has not been compared with the 256-code sweep, which the dtc bench's own bit-step INL misses by up to 0.53 ps at ss and ff.
     - moderate
     - Not done yet. A comparison of the fit's table with ``make dtc-sweep`` at tt, ss and ff is the next step.
     - Open, in ``signoff/pending`` (fit_dtc_table).
   * - 52
     - The plan states no total of simulation time, no per-bench table and no fewest cores on which CI lands.
     - moderate
     - ``.ci/run`` prints the per-bench table and its cores, and the README gives the measured totals of the sign-off run.
     - The per-bench table of ``.ci/run``.
   * - 53
     - When the step is forced at cycle 200, done can rise after the deck's stop time, and the judge then compares 59 cycles after the step without failing. The logic's settle test (8 ps over 40 cycles) is stricter than the judge's (10 ps over 32).
     - minor
     - The stop time allows for the anchor's feedback edge coming a period late and for done 6 ns after the window's last edge, and the bench fails when fewer than 60 cycles follow the step. The logic's test still holds its mean within 8 ps and the judge within 10 ps, both over 32 cycles, so the judge never finds a step unsettled that the logic took as settled.
     - ``tests/test_loop_bench.py`` (settling window and stop time).
   * - 54
     - The transistor run compares the nine cycles after its step (90 ns), where the figure's definition asks for a window of at least 1.5 us. A gap from the tank running off the fitted curve keeps growing past 90 ns and peaks some 230 to 300 ns after the step (calculation for this loop), so 18.5 % at tt could read some 26 to 31 % at its peak (estimate).
     - serious
     - Not changed. The plan sets the run on transistors alone at ten reference cycles, and the settling run carries the long window. The gap's source, the fit reading bands before their switch nodes settle (finding 36 of the plan's review), is what the oscillator's repair must remove.
     - Open, in ``signoff/pending`` (tran_window). Row step_agreement.
   * - 55
     - The trapezoidal slowdown depends on the steps taken, 0.124 % at a steady 8 ps and 0.095 % at 7 ps at 2.425 GHz. The top cuts its step at every buffer, MMD, DTC and pump edge, so it can run some 0.02 % faster than the fitted curve on numerics alone (estimate), and the 1.5 points left at tt are worth only about 0.005 % of frequency. The bench never read the top's own frequency.
     - serious
     - The transistor run reads its own clk over the open-loop stretch ahead of the first reference edge against the fitted curve at the mean vtune there, and prints it as tran_free_gap_pct at every corner. The fit's step is not changed yet.
     - The loop bench's log at tt, ss and ff. Open, in ``signoff/pending`` (step_agreement).
   * - 56
     - The tank run's state was merged into the rest state with no check that the two runs name the same nodes, so a node missing from either would start the top from a DC value inside a running tank. Both filters also drop every name holding '#', which Magic uses for unlabelled extracted nets.
     - moderate
     - The bench fails unless every node the tank run gives is a node of the top and every node of the oscillator, div2 and buffer in the top comes from the tank run. Extracted net names are left to the drawn core.
     - ``tests/test_loop_bench.py`` (start state), and the loop bench on the extracted core, whose transistor run starts from 142 tank nodes, Magic's unlabelled nets among them, at tt, ss and ff (sign-off run of the specification's rows).
   * - 57
     - The tank run's state was taken at the swing's peak, where the coil current is 9.5 % of its peak at a Q of 10, although uic starts the coil at zero, and neither the tank's settling nor a stale raw file was checked. The deck's .nodeset does not set when the tank starts.
     - moderate
     - The state is taken at the time point nearest the coil current's last zero with the swing positive, and the bench fails if the current there exceeds a tenth of its peak or if the swing moves by more than 1 % over the last 4 ns. The raw file is removed before the run. The start itself is left as the fit's deck makes it.
     - ``tests/test_loop_bench.py`` (tank state).
   * - 58
     - The settle tests (8 ps in the logic, 10 ps in the judge, over 32 cycles) see only the slope of the 8-cycle mean, and the 64-edge lock count now sets the step. A single-exponential tail through R C1 still 24 ps high at tt or 33 ps at ss passes (estimates), where the 64-cycle mean over 40 cycles passed about 10 and 16 ps.
     - moderate
     - Not changed. Lock is the lock detector's 64 edges inside with the right count, held to the end, and the model, started from the whole filter state, carries the tail that is left. A level test on the model's own prediction of that tail is listed.
     - Open, in ``signoff/pending`` (settle_level).
   * - 59
     - The 8-cycle mean was a constant, right for FRAC 0x9000 alone. At another word the pattern is thousands of cycles long, and the mean would keep the sawtooth.
     - minor
     - The period comes from the word (2^15 over the greatest common divisor of its fraction and 2^15), and the bench refuses a word whose pattern is longer than the lock count.
     - ``tests/test_loop_bench.py`` (pattern of the word).
   * - 60
     - The transistor run stopped 2 ns after the anchor's eleventh period, so when the anchor's feedback edge came late, the correction check's last window ran past the run's end and read a held value.
     - minor
     - The run stops one period later.
     - The loop bench's transistor run.
   * - 61
     - Several records no longer matched the code: the ci_time row and finding 45, a note's citation, the first reference edge given as 60 ns (the anchor), and the tank deck's .nodeset called a nudge.
     - minor
     - The records are mended.
     - ``signoff/pending``, ``doc/failures/loop-tran-tank-state.md``.

Findings of the plan's review on the oscillator
-----------------------------------------------

The plan's review of the model and logic landing also read the oscillator as it will be drawn. Its
findings keep the plan's numbers here, which differ from the project's own numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28 (plan)
     - chanbias, behind both varactors' channels, was a follower's output with no filter. Its noise moved
       both channels together at some -293 MHz/V of clk_out, about -112.7 dBc/Hz at 1 MHz against the
       core's -123.8, and the fit, which holds both tank nodes, never saw it.
     - serious
     - The follower's input (half) carries 40 pF, a pole near 210 kHz, so chanbias falls from 11.2 to
       4.7 nV/rtHz at 1 MHz (tt, ``.noise`` by hand, schematic). The fit measures the common-mode noise of
       the channels and its gain to frequency and the supply's gain, and the model adds the source to the
       oscillator's noise. A tenth of the core's noise is not reached (finding 42).
     - Row jitter (model), the phase-noise plot by source. Open, in ``signoff/pending``
       (chanbias_noise), with ``doc/failures/osc-channel-noise.md``.
   * - 35 (plan)
     - The vco cell used 1 and 2 um res_high_po and 38.58 and 44.57 um MIM plates, which the kit's Magic
       generators do not draw, so no drawing could match it in LVS.
     - blocking (for the layout)
     - XR2 is 2.85 um wide, XR3 and XR4 1.41 um, every resistor at the same value. XC1 is two 27.24 um
       plates and XC3 and XC4 three 25.67 um plates each, every plate at most 30 um a side.
     - The osc rows and the fits at every corner (schematic). LVS of the drawn core.
   * - 36 (plan)
     - The switch nodes of a bank bit that turns off recovered through 100 kOhm, about 150 ns a time
       constant for bit 4, and the fit read band 16 at ff 40 ns after bits 0 to 3 turned off, 0.33 % above
       the settled tank. The transistor run then started off lock, and lock and step_agreement stayed open
       at ff.
     - blocking (row lock at ff)
     - Each bit's resistors are scaled to its node's capacitance (100, 100, 77, 39 and 20 kOhm for bits 0
       to 4), about 25 ns a time constant. The fit waits for the highest bit that a band step turns off,
       and the loop bench puts the fitted curve through a run of the tank at the lock band and tune
       voltage.
     - Rows lock and step_agreement at ff, ``fit_lock_gap_pct`` and ``tran_free_gap_pct`` of the loop
       bench, and the osc bench's settling after a band step (row osc_band_settle).
   * - 41 (plan)
     - A slow filter on chanbias behind the 4 pF couplings would take the tank's common-mode step at
       enable, move chanbias by some 40 mV, and leave the search one or two bands off.
     - serious
     - The filter sits ahead of the follower, whose input the tank's step does not reach, so no switch
       is needed. The osc bench prints the frequency at the first count window's start and end after fast
       falls.
     - Row osc_count_drift at both temperature ends of every corner.
   * - 42 (plan)
     - XR3 and XR4 after any chanbias filter give common-mode noise of their own, about -120.5 dBc/Hz at
       1 MHz, in the same blind spot of the fit.
     - serious
     - The fit takes the noise at the common mode of chanp and chann, so the resistors are in it. Their
       noise falls only far below 120 Ohm, which would short the varactors, or far above 7 MOhm. 8 MOhm
       reached 9.6 dB below the core, short of the aim, and held the channels only at reltol 1e-5 in
       every tank run, so they stay at 2.8 kOhm, 6.5 dB above the core at 1 MHz (model bench at tt, vco extracted).
     - Row jitter (model). Open, in ``signoff/pending`` (chanbias_noise).

Findings on the loop benches' move to the extracted core
--------------------------------------------------------

The move of the loop's benches to the drawn core's extraction (the finger join, the 10 fF route load, the
fixed tank plate taken out, the start deck's tolerance and the view in the fit) was reviewed by a reviewer
who had only the requirements and that change, reading files and running no simulation. Its findings are
numbered E1 to E10.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The osc bench had no ``minutes``, so sign-off stopped a run at 30 minutes, and the start deck at
       reltol 1e-5 put a run at 21 to 24 minutes with every core busy. A time-out would leave six osc rows
       without a value.
     - blocking (estimate)
     - The osc bench gets ``minutes = 70``, about twice its longest run in CI (34.4 minutes).
     - The osc bench's times in the clean-clone CI run (README, Sign-off time).
   * - E2
     - The simulation time grows with the extracted core and the tighter start deck, and the recorded
       times were those of the schematic run.
     - serious
     - The times are taken again from the clean-clone CI run.
     - README, Sign-off time, and ``ci_time`` and ``sim_time`` in ``signoff/pending``.
   * - E3
     - The joined netlist's match with Magic's rested on one balance figure, taken on another drawing.
     - moderate
     - The vco bench ran on both netlists at tt: same common mode, bank ends and cover margin. A kit nfet
       with m=20 gave the same noise as twenty fingers in ``.noise``.
     - ``doc/failures/loop-extracted-core.md`` (hand runs).
   * - E4
     - ``layout/join.py`` kept any line it did not recognise, and the fit's view rested on a header
       comment alone.
     - moderate
     - join.py fails on a continuation line and on a transistor it cannot join. The fit requires the
       header and the wiring capacitors to agree.
     - ``tests/test_join.py`` and ``tests/test_fit.py`` (oscillator view).
   * - E5
     - The joined netlist did not depend on the GDS, so a rebuilt layout could leave a stale extraction
       in the benches, and the dtc sweep ran Magic for nothing.
     - moderate
     - The joined netlist depends on ``build/layout/vco.gds``, which depends on ``layout/vco.tcl``. The
       dtc sweep no longer depends on it.
     - ``make -n extract`` after touching the GDS.
   * - E6
     - A run of the vco schematic leaves out the core's 410 fF of wiring a node and runs some 7 % high.
     - moderate
     - A bench run by hand takes the joined extraction for the vco and fails without it. The note in
       ``cells/vco_wires.spice`` says that the schematic alone runs high.
     - ``tests/test_spice.py`` (hand run).
   * - E7
     - The bandwidth rows at the other supply pairings (finding 62 of the plan) are not in the
       configuration, and bw_low at ff fell from 1.342 to 1.268 MHz on the extracted core.
     - moderate
     - Not built yet.
     - Open, in ``signoff/pending`` (bw_supply_pairings).
   * - E8
     - osc_count_drift left the pending list after runs at two of its six conditions, and other tank
       decks stay at the default tolerance.
     - minor
     - The row is judged at all six in the CI run. The fit, tank and transistor decks were not run at the
       tighter tolerance.
     - Row osc_count_drift. The other decks are not covered.
   * - E9
     - Several documents still gave the schematic's figures, the old wiring and a deleted plot.
     - minor
     - README, ``doc/vco_layout.md``, the cell comments, ``doc/crossings.md`` and the failure notes were
       corrected, and the datasheet is generated again from the CI run.
     - ``make datasheet``; ``crossings_extracted`` in ``signoff/pending``.
   * - E10
     - With the bank resistor probe gone, no figure checks the loss that the bank's resistors add.
     - minor
     - Not measured.
     - Open, in ``signoff/pending`` (bank_resistor_loss).

Findings on the pipelined feedback side
---------------------------------------

The feedback side of ``meitune_ctrl`` was pipelined for the 5.5 ns fb period (prefix adders, a
two-edge product, a three-edge LMS update with G in two halves). A reviewer with only the
requirements and that change read the RTL, the SDC and the mirror, and ran only short Python
calculations (a bit-level copy of the product datapath against min(255, floor(r G / 2^20)) on 200,000
operands, and the old and new mirrors closed around the cocotb sampler). It found no functional fault in
``meitune_ctrl``. Its findings are numbered P1 to P5.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Setup slack -2.18 ns at the slow corner on p and up to -2.07 ns on the new stages. A preload of
       the accumulator during hold, the fix that ``doc/failures/flow-fb-pipeline.md`` proposes, would
       break the two-period bound of the held words when a FRAC write under band_ovr drops hold on the
       same reference edge.
     - major
     - Open. A preload must be bounded at one fb period or wait for the release synchroniser's first flop.
     - ``make flow``; ``meitune:spec:flow_setup`` in ``signoff/pending``.
   * - P2
     - The logic draws 7.69 mW at its workload against the 3 mW stretch budget; about 12 uW a clocked flop.
     - minor
     - Open. Feeding the recoder from the G register's high half removes 14 flops (about 0.17 mW).
     - ``make flow`` power; ``logic_power_stretch`` in ``signoff/pending``.
   * - P3
     - In ``loop_logic``, which leaves reset without hold, the code after edge 2 is 0 where it was the
       product of the word and the preset (22 codes at 0x9000, 179 at 0xFFFF), so fb edge 3 comes early.
     - minor
     - Accepted: the edge comes before every co-simulation's anchor, and ``meitune_ctrl`` loads the
       product's G during its held edges. No case pins the first codes yet.
     - Open, in ``signoff/pending`` (loop_logic_first_codes).
   * - P4
     - lms_sat follows the G word one edge late, and ``saturation_flag`` passes only because it compares
       them every 50th edge.
     - minor
     - Not mended. The check should allow one edge of lag and compare every edge.
     - Open, in ``signoff/pending`` (saturation_flag_lag).
   * - P5
     - At saturation the low half of G keeps wrapping, so G rests up to 0.11 word above 0 or 0.6 to 0.9
       times 2^18 below full scale. The G word and lms_sat read as before.
     - note
     - None needed. The mirror does the same.
     - ``tests/test_model_mirror.py`` (its scenarios do not drive G to an end).

Findings of the plan's review on the drawn core's resistance
-------------------------------------------------------------

The plan's review extracted the first drawing of the core (0731bb6) for resistance and capacitance with
Magic and ran it against its capacitance-only netlist. These findings keep the plan's numbers; the
figures after each fix come from the ``vco_rc`` bench at tt and ss in the clean-clone CI run of 4fa1c5f
(``doc/failures/vco-tank-resistance.md`` holds the attempts).

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 63 (plan)
     - Every tank connection was a narrow stub with one via cut. On the resistance extraction the passive
       tank's Q fell from 37 to 1.5 (band 0 at 0.35 V) and the kicked core rang down to 1.2 uV by 12 ns
       where the capacitance-only netlist held 2.07 V p-p.
     - blocking
     - The tank runs on 20 um trunks of fourth and fifth metal with via arrays across their width, each
       bank and coupling plate against its trunk, and each switch and varactor beside its plate. The
       varactors have 2 um fingers, since the gate poly of their 8 um fingers took about half of the
       passive tank's loss, and nine rows a device, grown by an eighth to hold the loop's bandwidth. The
       core now starts at every point of the bench at tt and ss, and the tank's Q on the resistance
       extraction is 20.2 % of the capacitance-only figure at tt and 19.0 % at ss against at least 80 %;
       the swing, tail and band rows are open too, with four attempts recorded.
     - Rows vco_rc_tank_q, vco_rc_amplitude and vco_rc_band_frequency (``vco_rc`` bench, open in
       ``signoff/pending``).
   * - 64 (plan)
     - The DC path of the pairs, tail and enable switch ran on single via2 cuts, 0.41 um second metal
       and 980 um of 0.6 um third metal, so the foot sat at 152 mV and the tail carried about 1.0 mA
       where it should carry 2.5.
     - blocking
     - The tail source and enable switch sit under the NMOS pair on local straps, the mirror's source on
       the enable switch's 8 um ground strap, vdd and vss pinned at both edges and joined at the bottom,
       and every strap and via array sized for 3.0 mA against the kit's limits taken to 125 C, with each
       check printed by ``layout/vco.tcl``. The enable switch's and mirror's sources sit 11.0 mV above
       vss at tt (met). The PMOS sources sit 35.2 mV below vdd in the pieces by which the extraction
       joins each finger's source to vdd, and the tail carries 11.3 % less than capacitance-only at tt
       and 18.8 % at ss; both rows are open.
     - Rows vco_rc_ground_drop (met), vco_rc_supply_drop and vco_rc_tail (open).
   * - 65 (plan)
     - Where a finger's drain and source are one net, Magic's netlist counted the net's diffusion one and
       a half times (547 um2 against 364.64 drawn on each varactor net), so every band read 0.8 to 1.8 %
       low.
     - serious
     - ``layout/join.py`` gives such a finger its drain's strip as its source, and ``make extract`` fails
       unless every net's drain and source diffusion in the joined netlist equals the drawn total in the
       GDS (``layout/diffusion.py``). All 24 nets agree on the present drawing.
     - ``tests/test_join.py``, ``tests/test_diffusion.py``, ``make extract``.
       ``doc/failures/vco-extracted-diffusion.md``.
   * - 66 (plan)
     - The tank was not mirrored: 24 tracks in the left channel and 11 in the right, 413.0 against
       402.7 fF of wiring and 13.97 against 12.81 mS of loss.
     - serious
     - One track list on both sides, both capacitor columns at one distance from the axis, the varactor
       rows interleaved, the pairs' common source taken from both ends, and an open vdd stub on the left
       of each varactor row to match its well tie on the right. The wiring reads 561.4 fF on each side
       (0.01 %) and the loss 1.35 % apart at tt and 1.53 % at ss.
     - Rows vco_wiring_cap_balance and vco_wiring_loss_balance (``vco_rc`` bench).

Findings of the plan's review on the modulus timing
---------------------------------------------------

The plan's review of the pipelined logic ran the MMD and DTC on transistors and timed the routed logic
against them. These findings keep the plan's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 67 (plan)
     - p was launched from fb. The MMD loads p on m1 4.31 to 4.37 ns after div, the DTC takes up to
       2.68 ns at ss and the routed logic put p on its pin 2.81 ns after fb, so at ss every cycle with a
       code above about 61 loaded p a cycle late. Those are the cycles that carry, so 0x9000 ran at N
       12.000. The co-simulation gave the logic 300 ps and read p at a fixed 4.1 ns, so no bench showed it.
     - blocking
     - p is registered on div_out, the MMD's output through a two-inverter buffer in
       ``cells/meitune.spice``. The co-simulation delays p after div_out and d, byp and o after fb by the
       routed logic's delays at the corner (``flow/delays.toml``, written by ``flow/flow.py
       --write-delays``), and its behavioural MMD reads p at the transistor MMD's load time, which the
       divider bench now prints (``div_to_m1_max_ns``).
     - ``tests/test_loop_bench.py`` (p on div gives no late read and N 12.125 at ss; the deliberate bug
       ``tests/faults/p_on_fb.patch`` gives late reads and N 12.000). Row lock at ss with the routed
       delays (``settle_late_reads``, ``tran_count_errors``). ``doc/modulus-timing.md``.
   * - 68 (plan)
     - The SDC timed the whole fb side at 5.5 ns, a rate at which the accumulator, product, code and LMS
       never run, subtracted clock to Q from p's output delay, and left out the MMD's own div to m1.
     - serious
     - fb and div at 7.85 ns, fb carrying the DTC's largest delay for setup of the fb to div crossing and
       its smallest for hold, the search-time paths bounded at 5.5 ns, p relative to div, and d, byp and o
       with the DTC's largest delay and its setup. The accumulator is preloaded in hold, so its ``loaded``
       select left the adder's loop, and the gain's high half selects between two sums by its carry. Hold
       lasts a reference cycle past a FRAC load (finding R1), so the preload takes a settled word under
       the held words' bound; an SDC bound of the preload alone was tried and dropped.
     - Rows flow_setup and flow_hold (flow bench). ``doc/failures/flow-fb-pipeline.md`` (try 4).
   * - 69 (plan)
     - The plan's "sum one cycle further ahead" for p would apply every modulus a cycle early, since div
       of cycle k falls between fb edges k-1 and k.
     - serious
     - The div register takes the next state that the fb register took, with no further lookahead.
     - ``modulus_sequence`` (``tb/cocotb_accumulator.py``), the mirror's comparison with ``meitune_ctrl``
       (``tests/test_model_mirror.py``) and the modulus case of ``tests/test_loop_bench.py``.

Findings on the modulus bits on div
-----------------------------------

The change that registers p on div (the p register, the accumulator's preload in hold, the gain's carry
select, band search's clock gate, the rewritten SDC and the co-simulation's routed delays) was reviewed by a
reviewer who had only the requirements and that change. It read the files, worked the cases by hand and
ran one short Icarus bench of the sequencer. Its findings are numbered R1 to R4.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 27 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With band_ovr set and the pump trim already measured, Ready follows Quiet at once, so FRAC is
       loaded and hold falls on the same reference edge. The last held fb edge can then be the first to
       preload the new word, and the first sum follows one modulus-8 period later in bypass, 6.5 ns at
       0xA5C3, where the flow times that path at 7.85 ns (about -1.0 ns at the slow Liberty). A bound of
       the preload alone at 5.5 ns also timed FRAC through the adder and failed at -1.13 ns.
     - moderate
     - The sequencer leaves Ready only when load is low, so hold lasts a reference cycle past the load.
       Every held edge after that preloads the settled word, and the held words' bound covers the
       preload. The mirror does the same.
     - ``tests/test_sequencer.py`` (the RTL and the mirror; the RTL before the fix fails it). Row
       flow_setup.
   * - R2
     - On entry to hold after a FRAC write from lock, the next DTC input edge comes 8/f less the
       converter's delay after fb, about 3.48 ns with its setup at 1.23 GHz and ss, where the SDC gives d,
       byp and o 4.83 ns. The routed 2.595 ns fits, so nothing fails today.
     - note
     - Not mended. The SDC's window for d, byp and o should be the shorter one.
     - Open, in ``signoff/pending`` (sdc_allowances).
   * - R3
     - The p output delay is taken from the logic's div port, after the div_out buffer, while the MMD's
       load time is measured from div at the MMD, so the buffer's delay is not subtracted. The
       co-simulation reads p at the latest of eight load times.
     - note
     - Not mended. The p outputs have about 1.9 ns of slack and the settling run 2.6 ns at ss.
     - Open, in ``signoff/pending`` (sdc_allowances).
   * - R4
     - No fault found in the p register's next state, the order of div_edge and fb_edge in the mirror
       and the cocotb plant, the clock gate's enable and its Icarus model, the carry-select sums and
       ``--write-delays``.
     - note
     - None needed.
     - The cocotb cases and the mirror's comparison with ``meitune_ctrl``.

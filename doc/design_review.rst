Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation, and was then fixed as below. A second reading of the plan added
cases C1 to C6. Each finding has its test or run, or stands in
``signoff/pending`` until the part it needs is built.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The detector took its feedback edge from the mux gate that is held high
       through the window, so the ring's own edge was never seen and a fast
       ring read as slow. V_ctrl ran to a rail.
     - ``ref_pd = NAND(ref, sel)`` and ``fb_pd = NAND(fb, sel)`` are two
       extra gates, equal to the mux input gates and equally loaded, feeding
       only the detector.
     - ``pfdcp`` through the line's own gates, edges swept over ±60 ps in both
       orders. ``step`` takes the step in both signs (step and return).
   * - R2
     - serious
     - The window closing also reset the detector and beat the flip-flop's
       clock-to-Q at ss, which gave a dead zone or a limit cycle.
     - The detector keeps only its own delayed reset. The window closing
       never resets it.
     - ``pfdcp`` sweep over ±60 ps in 5 ps steps at every corner, charge
       monotonic through zero.
   * - R3
     - serious
     - Sampling a reference toggle on ``clk_div`` near 25 MHz aliases, so a
       slow band read as fast and the search failed.
     - A reference-clocked 6-bit counter gates every frequency count.
     - Logic bench cold starts at 10 % and 30 % slow and 5 % fast around the
       model. All six lock, in 23.7 to 31.5 us (``signoff sim ... logic``,
       outside CI).
   * - R4
     - serious
     - The search accepted 6 % while injection captures only within 1/(2N),
       and ``ACQUIRE`` had no exit.
     - ``FINE`` frequency lock to 1/(4N) with a trickle current, time-outs
       back to ``SEARCH``, a third return ends in ``FAILED``. The window latch
       is set only while ``ref`` is low.
     - ``model`` cold starts from 4 % slow and fast at N = 28 and 31 and
       relocks at N = 31 (27.6 and 28.4 us at tt, ``signoff sim``, outside
       CI; some ss and ff cases end in ``FAILED``, pending). The logic bench
       cases with final counts of 62 and 66 lock in 30.1 and 27.7 us. The
       latch condition is in the ``counter`` cell.
   * - R5
     - serious
     - With the reference stuck high the window held the mux high, the ring
       and ``clk_div`` stopped and the output died.
     - A replica delay started by ``sel`` closes the window and raises
       ``timeout``. The latch is armed only while ``ref`` is low. The output
       goes to the reference before every realign.
     - ``refloss`` on transistors with the reference stuck high, stuck low and
       returning at 8 phases.
   * - R6
     - serious
     - A series VBE plus PTAT reference drifted about -1.4 mV/K and pushed the
       regulator into dropout.
     - VREF is a current-mode sum into R3, flat at 0.8 V. The ``ldo`` and
       loop benches use the real bias.
     - ``bias`` at -40, 27 and 125 °C at every corner. ``ldo`` PSRR with the
       real bias at every corner.
   * - R7
     - serious
     - At ss, 1.71 V and 125 °C with VREG high, the pass device had about
       2 U_T across it and PSRR rested on loop gain alone.
     - VREF held to ±1.5 %, the pass device sized for weak inversion with
       V_DS of at least 2.5 U_T at 1.5 mA, loop gain of at least 30 dB at
       1 MHz.
     - ``ldo`` at ss with VREF 1.5 % high, run once outside CI on the
       schematic. Before the resizing for 3.0 mA, a 1.45 mA load gave 24.7 dB
       with 83.5 mV across the pass device. After it, a fixed 3.0 mA load gives
       25.8 dB with 87.5 mV, where the pass device's gm/gds is about 2, and
       1.45 mA gives 30.5 dB. Listed as pending. The ``psrr``,
       ``psrr_max_load`` and ``psrr_min_load`` rows are met at every corner.
   * - R8
     - serious
     - A 20 ps static phase error budget broke the spur row, which needs
       22.9 ps or less at 775 MHz.
     - Static phase error budgeted at 10 ps nominal and 22 ps over mismatch,
       pump matched to 1 %, reset overlap kept short.
     - ``pfdcp`` with 10 mismatch samples. ``loop.spur_dbc`` at every corner.
   * - R9
     - serious
     - The loop run could neither settle nor finish in time at g = 0.1.
     - ``loop`` and ``step`` run apart, each sets its own presets from its own
       line measurement, and the lower bound on g is 0.2.
     - CPU seconds of ``loop`` and ``step`` printed at every corner in the CI
       log.
   * - R10
     - minor
     - I_cp/C_loop from a beta multiplier spreads about 10 times over the
       crossings, wider than the g window.
     - The pump takes a fixed 40 uA from the bias and the loop capacitor is
       1.67 pF. I_cp would become a fraction of the line's starving current
       only if g left 0.2 to 0.6.
     - ``model`` prints g, g_min and g_max of the fitted model at every
       corner (rows ``g_min`` and ``g_max``). At tt g is 0.37 in band 6 and
       0.29 to 0.41 over the bands that lock (model).
   * - R11
     - minor
     - The window latch was armed through the whole counter ripple, so the
       count could jump between N and N + 1.
     - The terminal count is retimed by one ``fb``-clocked TSPC flop.
     - ``divider`` at every corner for C = 4 to 7 at 1.0 GHz.

.. list-table:: Cases from the second reading
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - A lost reference can start a realign that holds the counter and
       ``sel`` until a reference edge that never comes, which stops the line
       and the logic's clock.
     - Reference loss takes priority over loss of ``phase_ok`` in the logic.
       A realign ends by itself after about two reference periods without an
       edge, through a delay that needs no clock (in ``counter``).
     - ``refloss`` for the counter's part. Logic bench cases with the
       reference stuck high and low in ``LOCKED`` and ``ACQUIRE`` reach
       ``HOLD`` without a realign.
   * - C2
     - serious
     - A missed reference edge left the detector's DN flip-flop set, so the
       pump ran at full current as soon as the logic released it.
     - ``timeout`` clears both detector flip-flops and holds them clear while
       high, and ``timeout`` is high while ``inj_en`` is low.
     - ``refloss`` and ``refloss_fast`` check that UP and DN are low after a
       timeout.
   * - C3
     - serious
     - The pump ran while realign waited for the reference, and moved the
       line out of capture range before injection began.
     - ``timeout`` is high through every realign until the releasing
       reference edge has passed, so the pump is held and the detector clear.
     - ``loop`` and ``step`` start every run with a realign on transistors.
   * - C4
     - serious
     - A frequency count over 64 reference cycles resolves 1.56 %, but
       ``FINE`` must end within 0.81 %.
     - Resolve a fraction of a ``clk_div`` cycle from the divide-by-8 state
       at both gate edges, or lengthen the gate within the 40 us limit.
     - Logic bench. ``FINE`` ends on a count of 65, and all six cold starts
       around the model lock.
   * - C5
     - serious
     - Through a long reference loss at 125 °C leakage moves V_ctrl out of
       range, and the line can stop.
     - The starved stages keep a minimum current at any V_ctrl, so the line
       keeps running. ``HOLD`` keeps V_ctrl on the loop capacitor.
     - ``line`` prints the frequency at V_ctrl = 0. ``make hold`` measures the
       droop at ss and ff at 125 °C (0.13 mV/us worst, 210 us within 1 %,
       schematic). A hold DAC is a later mode.
   * - C6
     - serious
     - When a phase jump keeps the window from opening, ``phase_ok`` keeps its
       last value and loss of lock goes unseen.
     - Clear ``phase_ok`` once a counter cycle after the logic has read it.
     - Logic bench case ``phase_jump``. The counter clears ``phase_ok`` in
       mid-cycle, and the case leaves ``LOCKED`` through ``ACQUIRE`` and
       relocks in 3.2 us.

Review of the first loop
------------------------

The first loop on transistors was read as netlists and decks, and its waveforms
at tt and ss were measured. The findings and the runs that answer them follow.

.. list-table:: Findings on the first loop
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - At ss the window closed up to 131 ps after the ring's next ``fb``
       fall, and the stretched low phase grew with the error, so the error
       swung by about 300 ps.
     - The close is made beside the mux in the VREG domain, with ``selb``
       rising before ``sel`` falls.
     - ``window`` at every corner with the own edge up to 300 ps late
       (release margin 128.8 ps at ff, schematic); ``loop`` at ss.
   * - D2
     - serious
     - The injected and the own edge took different inputs of the mux NAND,
       19 ps apart, and the divider loaded the last stage at some counts,
       so the spur was -25.6 dBc at tt.
     - The divider takes its own tap driver and the detector sees both edges
       through equal gates.
     - ``loop`` prints ``period_pattern_ps`` (project row of 5 ps) and the
       spur at every corner. In the CI run of commit e8a5736 (schematic,
       transistors started in lock) the spur was -41.6, -42.4 and -39.7 dBc at tt, ss and
       ff, met; the period pattern 5.24, 2.67 and 4.88 ps, pending at tt.
   * - D3
     - serious
     - At ss the window opened twice while the reference was high and held
       the ring for 18.75 ns.
     - The window opens once a count cycle and never while the reference is
       high at the mux. The preset comes from the corner's own lock point.
     - ``refloss`` with the line at lock and 1.5 % slow, ``refloss_fast``
       with it 3 % fast, at every corner. In the CI run of commit 4cdb819
       (schematic) the longest gap was met at every corner (7.94 ns worst,
       ss); the shortest fb phase was 437.4 ps at ff in the slow case and
       492.2 ps in the 3 % fast case, and a timeout ended with the pump on
       in the fast cases at tt and ff (pending).
   * - D4
     - minor
     - The review table said I_cp followed the line's current. The pump
       takes a fixed 40 uA, and g was 0.19 at ss in band 7.
     - The table states what is built (R10) and the loop capacitor is
       1.67 pF. A pump reference copied from the line's V-to-I met g at ss
       (0.214) but made the ss step count a wrong-sign correction, so it is
       not kept and ``g_min`` is pending.
     - ``model`` rows ``g_min`` and ``g_max`` at every corner; the copied
       reference in ``model``, ``loop``, ``step`` and ``pfdcp``
       (``signoff sim``, outside CI).
   * - D5
     - minor
     - Floating off band plates drifted and moved the period by about 2 ps.
     - The off plates are held at half of VREG through high-value poly and a
       switch.
     - ``line`` prints ``drift_1us_ps`` (row ``line_drift``, 0.2 ps): 0.069,
       0.556 and 0.0025 ps at tt, ss and ff in the CI run of commit 5842144,
       pending at ss. A 1 us run of the line alone at ss (schematic,
       outside CI) places the slow state at the minimum NMOS hold switches,
       which pump the off plates 0.28 V above the rail over 500 ns. A 35 fF
       capacitor on each hold node gave 0.003, 0.011 and 0.018 ps at tt, ss
       and ff, but the loop's start at ss then failed, so it is not kept
       (design notes, Two-run form).
   * - D6
     - serious
     - ``loop`` and ``step`` took 42 to 64 minutes of CPU a corner.
     - The two-run form: the model fitted at the corner, then the whole deck
       started at a level from a settled free run of the deck, restarted by
       a realign, held for five windows, corrected once and released,
       pre-rolled four cycles and recorded for ten. The fit and the free run
       at a corner run once for ``model``, ``loop`` and ``step``.
     - ``.ci/run`` prints the CPU of ``model``, ``loop``, ``step`` and
       ``logic`` at each corner and the busy CPU of the whole job. In the
       clean-clone CI run of commit 1cff02d ``loop`` took 2060 to 2433 s,
       ``step`` 1921 to 2245 s and ``model`` 213 to 232 s; the job took 80
       minutes and 574 minutes of busy CPU, over the 45 and 200 (pending
       ``cpu-budget``).
   * - D7
     - minor
     - The deck ran 4 to 7 % slower than the line bench.
     - The line is fitted with its next stages as loads.
     - ``loop`` prints ``line_f_mhz``, ``deck_f_mhz`` and ``line_deck_pct``
       against the deck's settled free run at the recorded V_ctrl: -0.82,
       -0.15 and -0.03 % at tt, ss and ff in the CI run of commit e8a5736
       (schematic), met.
   * - D8
     - serious
     - The timeout at ff was 1.45 line periods, shorter than the wait of a
       ring 3.1 % fast.
     - The timeout is at least 2.5 line periods at every corner.
     - ``divider`` prints ``timeout_periods`` (2.65 at ff, schematic);
       ``refloss_fast`` takes the line 3 % fast at N = 28 and 31.

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R12
     - serious
     - In ``FINE`` the pump is held, and the trickle had no way past the hold.
     - The trickle is gated by ``en`` alone.
     - ``trickle`` pulses ``fll_up`` and ``fll_dn`` with the pump held
       (rows ``trickle_ratio_up`` and ``trickle_ratio_dn``).
   * - R13
     - serious
     - A start from the model's V_ctrl would begin far from lock.
     - The start level comes from free-running periods of the whole deck at
       two levels, read after the regulator's start transient, aimed at the
       static error of the script's own detector and pump; the deck then
       restarts the line by a realign, holds the level five windows, corrects
       it once by the last window's error and releases it, and four cycles
       roll before the ten recorded.
     - ``loop`` prints ``start_error_ps`` (2.24, -0.86 and 1.89 ps at tt, ss
       and ff, schematic, clean-clone CI run of commit 1cff02d) and
       ``lock_drift_ps`` (1.37, 1.00 and 1.28 ps there).
   * - R14
     - serious
     - Loss of the reference was reported late, and a dead reference held the
       output switch.
     - Loss after 3 cycles without a toggle, and ``ref_lost`` clears the
       switch's reference side.
     - ``outswitch`` with the reference stopping while selected (row
       ``refstop_max_gap``), and the logic bench cases with the reference
       stuck high and low.
   * - R15
     - serious
     - Presence sampled on ``clk_div`` failed after a long hold.
     - Presence from the divide-by-64 top bit toggling within 16 to 64
       ``clk_div`` cycles.
     - Logic cases ``return_slow10`` and ``return_fast40``, which relock in
       27.3 and 28.5 us.
   * - R16
     - serious
     - The mux output dipped at the close while the first stage switched.
     - ``selb`` rises before ``sel`` falls.
     - ``window`` at every corner (row ``window_dip``, 95.1 % at ff,
       schematic).

Review of the corners
---------------------

The design was read again once the logic, the model and the corners were
built. The whole CI job was rerun on a clean clone, the ``loop`` waveforms at
tt and ss were measured edge by edge, and the ``line`` bench was run at ss with
its wire estimates doubled and tripled. The findings and the runs that answer
them follow. E3, E4, E5 and E7 belong to the line's resizing for its drawing,
and E9 to the datasheet's plots, so their runs are still to come.

.. list-table:: Findings at the corners
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - serious
     - ``timeout`` rose 1.3 ns after ``sel`` in every locked cycle, because
       the count-4 decode that cleared ``phase_ok`` was not gated by the
       counter clock and pulsed as the ripple passed 100 at the wrap. It
       cleared the detector before the reference of a ring more than about
       1.4 % fast arrived.
     - The mid-cycle pulse is decoded at count 6 as NAND(p2, p1, o0, clkb),
       gated by the counter clock like the terminal count, so no ripple
       state reaches ``timeout``.
     - ``divider`` runs its line through the wrap and prints the earliest
       ``timeout`` after ``sel`` (3.69, 5.00 and 2.65 line periods at tt,
       ss and ff, schematic). ``loop`` counts the pulses other than the
       mid-cycle one (row ``loop_extra_timeouts``, 0 at every corner; 10 on
       the first counter at tt, transistors, ``signoff sim``, outside CI).
   * - E2
     - serious
     - The cell's ``clk_div`` rose at the wrap, about 1 ns after the
       detector's event, while the model's rose 16 line periods later, so
       ``LOCKED`` was verified at a sampling edge the transistors did not
       have.
     - ``clk_div`` is the counter's top bit without inversion in the cell,
       the model and the documents. It rises 16 line periods after the wrap
       and is low through a realign.
     - ``loop`` prints both margins in line periods (rows
       ``phase_ok_setup`` and ``phase_ok_hold``, 2 at least). On transistors
       they were 15.3 and 9.9 at tt, 15.4 and 9.9 at ss and 15.3 and 9.9 at
       ff, against 0.27 and 0.18 on the first counter (``signoff sim``,
       outside CI). The logic bench and the model run on the same
       definition.
   * - E3
     - serious
     - The line is bound by its wire loads. With the estimates doubled, band 7
       at ss tops out at 684.1 MHz, and the drawn ``fb`` route alone is about
       three times its estimate.
     - The line is scaled up and its wire loads are taken from the
       floorplan's lengths, with N = 28 and 31 locking in bands 1 to 6.
     - Closed. The scaled line is on the main line, and its range, headroom
       and band rows were met at tt, ss and ff in the clean-clone CI run of
       the landing.
   * - E4
     - serious
     - At ss the recorded errors overshoot and reverse, 5 corrections of the
       wrong sign in 13, from the off band plates pumped through the NMOS
       hold switches and the plate level's slow divider.
     - The off plates are held through a linear path, and the plate level
       settles within 50 ns.
     - Closed for the line. Transmission-gate holds and the 36 kohm plate
       divider of the landed line gave 0.021 ps of drift over 1 us at ss
       (``line``, clean-clone CI run of the landing).
   * - E5
     - serious
     - The transistor run starts 46.2 ps from lock at ss, and its free runs
       read K_T at 188.7 ps/V against 330 fitted.
     - I_cp from a copy of the line's V-to-I, free-run levels far enough
       apart, and a start within 10 ps of lock.
     - Open. The start from settled free runs began 1.7 ps from lock at tt on
       the landed line (``loop``, clean-clone CI run of the landing). The
       tracking pump reference met the g rows but is not kept, so ``g_min``
       stays pending.
   * - E6
     - serious
     - At ff and N = 28 the search read band 0 at 723 MHz, outside its 6 %
       window, and ended in ``FAILED``, though band 0 reaches 633 MHz.
     - ``SEARCH`` also accepts band 0 with a count of 65 to 72 and band 7
       with 56 to 63, since band 0 reaches 12.4 % below its search level at
       ff, and ``FINE`` tunes from there.
     - Logic bench cases with band 0 at the search level 7.5 % fast and
       band 7 7.5 % slow, each at g = 0.214 and 0.560. The ``model`` cold
       start at ff, N = 28, from 4 % fast locked in 22.3 us (fitted model,
       ``signoff sim``, outside CI).
   * - E7
     - minor
     - The closed-loop decks run at ``reltol=1e-3`` against rows of a few
       picoseconds.
     - The recorded windows are compared once per corner at 1e-4.
     - ``make loop-reltol`` ran ``loop`` and ``step`` at 1e-4 at tt, ss
       and ff (schematic, ``signoff sim`` of commit 4af3923, outside CI).
       At tt no row moved by more than 0.4 ps, and at ss and ff the drift,
       static error and period pattern moved by 0.5 to 1.6 ps, with no
       row's verdict changed. ``loop`` and ``step`` run at 1e-3 at tt and
       ff and at 1e-4 at ss, where 1e-3 stopped at the realign's release.
       The comparison is in the design notes.
   * - E8
     - minor
     - The reference-loss deck had the counter on ``fb`` and the clock switch
       on ``tap``, the reverse of the top level.
     - The deck takes the top level's wiring, counter on ``tap`` and clock
       switch on ``fb``.
     - ``refloss`` and ``refloss_fast`` at every corner. The 1.5 % slow
       case at ff rose from 437.4 to 640.0 ps, and the gaps at ss from 7.85
       and 7.94 to 8.03 and 8.09 ns (schematic, ``signoff sim``, outside
       CI). A replica delay on NMOS gate capacitors met both gaps at every
       corner but made the model's relock at ss fail. Resistors of 11 um,
       and then a shorter restart path from the replica's end (7.81 and
       7.85 ns at ss), met them too and failed the same relock, so after
       three attempts both stay pending as ``refloss_running`` and
       ``refloss_fast_running``.
   * - E9
     - minor
     - The committed lock-transient plot matches no run of the present
       design.
     - Every plot is made again by its make target from a named run.
     - Open. The datasheet's plots. Pending ``review-E9``.

.. list-table:: Findings on the plan changed at the corners
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R17
     - serious
     - With I_cp tracking the line, a trickle that cannot step past 65 at
       g = 0.560 needs about 29 us from a count of 61 at g = 0.214, against
       the 16 us timer of ``FINE``.
     - ``FINE`` pushes the count error times a step that it estimates
       again after every push from the counts moved, starting from a step
       that is safe at g = 0.560. It leaves early only when 48 trickle
       cycles one way move the count by less than 2, which counts as a
       return. Its timer is 480 ``clk_div`` cycles (19.2 us), since 400
       missed the band 7 case at g = 0.214.
     - Logic bench cases from counts 61, 64 and 68.8 at g = 0.214 and
       0.560 reach ``ACQUIRE`` without a return, and a line beyond band 7's
       reach leaves ``FINE`` early and ends in ``FAILED``.
   * - R18
     - serious
     - A slow ring captured within half a period gets a low phase of
       T/2 - e, 45 ps for a ring 600 ps late at N = 31.
     - Open. A mark from the line's third stage that let the reference
       into the mux only after about 0.85 of a half period met the phase rows
       but injected the early edge late instead of refusing it, and raised
       the gaps at ss, so it is not kept (design notes, Reference-loss deck).
     - ``refloss`` adds the line 0.3 % slow at N = 28 and 31, and
       ``refloss_fast`` 3.1 % fast at both. The 0.3 % slow case at N = 31
       gives 476.1 ps at ff (pending ``refloss_phase``). ``loop`` prints
       the shortest fb phase in lock (row ``loop_fb_phase``, 640.0, 638.9 and
       641.3 ps at tt, ss and ff, transistors, ``signoff sim``, outside CI).
   * - R19
     - serious
     - A write of C in ``HOLD`` switched the output to the dead reference,
       and ``SEARCH``'s gate, clocked by the reference, never closed.
     - A write of C, a restart or a band override made while the
       reference is lost is stored and acted on at its return, and
       ``SEARCH`` and ``FINE`` go to ``HOLD`` on reference loss.
     - Logic bench cases ``lost in SEARCH``, ``write in HOLD stays in
       HOLD`` and ``write in HOLD acted on``, and the closed-model case
       ``write_c_hold``, a write in a 50 us hold, in which the longest output
       phase is 0.040 us and the loop locks 22.2 us after the return
       (``signoff sim``, outside CI).
   * - R20
     - serious
     - At 2 to 3 s of CPU a simulated nanosecond, ``loop`` and ``step`` alone
       take 110 to 190 of the 200 CPU-minutes of CI.
     - Every command bench prints its transistor nanoseconds and rate, and
       free runs start from settled levels.
     - ``loop`` and ``step`` print ``transistor_ns`` and
       ``cpu_s_per_ns`` at every corner, and ``.ci/run`` the CPU of every
       command bench and of the whole job. A free run started from the
       levels of a settle run saved about 100 s a bench and held every
       figure at tt, but at ss ``step`` counted 2 corrections of the wrong
       sign, so the free runs still start from rest, and the CPU budget
       stays pending (``cpu-budget``).
   * - R21
     - moderate
     - The regulator was sized for 1.5 mA, while the scaled line may draw
       2 mA or more at ff.
     - The regulator's load runs to the line's largest current.
     - Open. ``line`` prints the current at the lock points of N = 28 and
       31 at every corner (0.27 to 0.37 mA for the landed line, 0.88 to
       1.27 mA for the scaled line). The regulator is resized for 0.3 to
       3.0 mA, and ``ldo`` runs at fixed loads of 3.0, 1.3 (the scaled
       line's largest current at lock, rounded up) and 0.3 mA at every
       corner, with a 30 dB row on each PSRR figure, and prints the loop's
       gain at 1 MHz and phase margin at each: PSRR 31.9 dB or more and
       48.4 degrees or more (``ldo``, schematic, ``signoff sim``, outside
       CI). The loop gain at 1 MHz at 0.3 mA is 19.8 to 27.3 dB against the
       plan's 30 dB. Pending ``review-R21``.

Review of the counter landing
-----------------------------

The findings of the fourth review and of the plan changed after it, with
their state on the main line.

.. list-table:: Findings at the counter landing
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - serious
     - The output period falls steadily across the reference period with
       V_ctrl flat (+1.1 to -0.7 ps at tt, 3.7 ps on the scaled line at ss),
       because the window, the reference copy and the detector replicas draw
       their charge from VREG around ``sel``.
     - Nothing that switches once a reference period draws from the ring's
       VREG; those gates take a supply branch of their own or a constant
       load.
     - Open. ``loop`` prints VREG's mean and the period by position and
       VREG's excursion (0.569 mV at tt, clean-clone CI run of the landing).
       A passive branch behind 360 ohm and 200 pF cut VREG's span by position
       6.6 times at tt and 3.5 times at ss, but the 0.45 ps step where
       ``clk_div`` rises and a 0.85 ps slope at ss remained, so it is
       described in the design notes (Supply) and not kept. Pending
       ``review-W1``.
   * - W2
     - serious
     - The scaled line, the settled start, the wider ``sel`` driver and the
       resized regulator stood only on side branches, which were lost.
     - Land the scaled line first and describe set-aside alternatives in the
       design notes.
     - Closed. The scaled line, the wider ``sel`` driver and the resized
       regulator are on the main line, with the fit's and the sweep's slow
       bands run longer and the ``window`` deck preset at the loop's lock
       points. The settled start of the loop decks was not built. Rows that
       the landing moved stand in the pending list with their figures.
   * - W3
     - moderate
     - ``step`` compares 6 windows after the step and 6 after its return,
       while the row names 16 cycles.
     - Compare 8 and 8, with the step earlier.
     - Built. ``step`` puts the step at the second closed window, starts the
       model from the transistors' error in the window before it and compares
       8 windows from the step and 8 from its return in the same 20 windows.
       ``model_agreement`` is pending with its figures.
   * - V1
     - serious
     - The reference-loss presets interpolate between free runs, so the 0.3 %
       slow case ran 0.46 % slow at ff and 0.04 % at tt.
     - One secant step from the free runs made, each case judged from its own
       first count cycle.
     - Built. Each case is preset from three free runs of its band, each the
       case's own first count cycle, by a secant corrected on their parabola,
       with no run added; the post prints each case's offset and fails beyond
       0.05 points. Every case lay within 0.02 points at ss and ff
       (``refloss`` and ``refloss_fast``, ``signoff sim``, outside CI).
   * - V2
     - serious
     - The model's V_ctrl range is a default of 0.2 to 1.6 V, and the ss
       relock locked at 1.263 V beyond the line bench's 1.2 V.
     - The range ends at the pump's compliance, measured at each corner.
     - Built. The fit measures the main pump's and the trickle's compliance
       ends at its corner, the model's sources fall to zero beyond them, and
       every model case prints V_ctrl at the hand-over and at lock and fails
       outside the range.
   * - V3
     - moderate
     - The line bench copies the search rule and reads its bands at 0.825 V,
       not at VCM.
     - The logic itself decides the band.
     - Built. The band rows come from the sequencer's ``SEARCH`` in Icarus on
       the line's band frequencies at VCM, with runs a count and 1 % either
       side, and the fit and the loop decks take the band it takes (5, 7 and
       3 at tt, ss and ff). The model's relock cases still choose their drift
       band from the lock point nearest the middle level (pending
       ``review-V3``).
   * - V4
     - minor
     - On transistors ``clk_div`` rises at line period 15 and ``phase_ok``
       clears at 23 to 25, one period before the model.
     - One definition in the cell, the model and the documents.
     - Closed. The model's divider raises ``clk_div`` at line count 15 and
       clears ``phase_ok`` at 23 to 25, as the cell, and the model
       description and the counter's comment say so.
   * - V5
     - minor
     - The free run's reading windows hold exactly 13 target periods for N
       below 31.
     - Read windows with margin.
     - Built. Each free-run reading spans 14 target periods with a 17 ns
       floor. ``loop`` has run only at N = 31 (pending ``review-V5``).
   * - R22
     - serious
     - A second pass device on the regulator's gate is a current source with
       no set level.
     - A branch has its own error amplifier or follows VREG, within 10 mV.
     - Open with W1. No regulated branch is built. The passive branch tried
       sat 3.7 to 6.3 mV below VREG at every corner and is not kept (pending
       ``review-R22``).
   * - R23
     - serious
     - A search window of counts 59 to 71 needs +11.8 % and -8.5 % of reach
       from VCM in every band.
     - ``line`` prints each band's reach from VCM.
     - Built. ``line`` reads each band at VCM and at the main pump's stop
       levels and prints its reach. Every band reached +11.8 % and -8.5 % at
       every corner, the narrowest band 7 at ss with +12.0 % (``line``,
       ``signoff sim``, outside CI), so the window stays at counts 59 to 71.
   * - R24
     - serious
     - Nothing on the chip stops V_ctrl at 1.2 V.
     - The model's range ends where the pumps stop.
     - Open. The model's range ends where the pumps stop. The tracking pump
       matched up and down within 1 % with both switches on to 1.470, 1.327
       and 1.618 V at tt, ss and ff but is not kept (design notes, Loop
       gain). Pending ``review-R24``.
   * - R25
     - serious
     - 8 + 8 step cycles and a secant free run per reference-loss case would
       exceed the CPU budget.
     - The step comes earlier, and the presets take one secant step from runs
       already made.
     - Built with W3 and V1. The step comes at the second closed window and
       the presets use the runs already made.
   * - R26
     - moderate
     - A 0.1 mV VREG row lies below the closed-loop decks' tolerance.
     - The isolation is judged by its timing rows.
     - Open with W1. The timing rows judge the isolation. ``period_pattern``
       is pending.
   * - R27
     - moderate
     - Counts one apart and band frequencies 1 % apart can change the
       search's band.
     - The logic is run at both.
     - Built with V3. The band runner runs the logic at counts one apart and
       1 % apart, and the post and the fit print the lowest and highest band
       taken (5 and 6 at N = 31 at tt, 3 and 4 in the fit at ff).

Review at the crossings of the landed loop
------------------------------------------

.. list-table:: Findings at the crossings of the landed loop
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - X1
     - serious
     - At ff, 1.89 V and 125 °C the top toggle's y leaks empty within its
       10 ns clock phase, so the divider counts 15 and 16, not 28 and 31.
     - A ``q``-gated weak keeper holds y in each toggle.
     - ``divider_rate`` at five crossings.
   * - X2
     - serious
     - At ss and -40 °C the mux latch set after the own edge; the loop
       swung ±190 ps.
     - Opening NOR from the ``fb`` fall; third-stage reference enable; loop
       bench starts after a sequencer-timed realign.
     - ``opening`` and ``loop`` at ``ss_cold``; ``loop`` prints the
       enable's rise after the ``fb`` fall.
   * - X3
     - serious
     - At tt and 1.71 V the spur met -35 dBc by 0.22 dB, the period after the
       injected edge 17.3 ps long.
     - Open. Replicas with the edge on the lower input gave -37.19 dBc but
       broke the model's relock at ss.
     - ``loop_tt``: -35.22 dBc, 17.3 ps.

Status of the runs
------------------

The figures of each run are in the README with their benches and corners, and
every row not met stands in ``signoff/pending`` with its reason.

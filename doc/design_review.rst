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
     - Logic bench cold starts at 10 % and 30 % slow and 5 % fast. Not built
       yet, listed as pending.
   * - R4
     - serious
     - The search accepted 6 % while injection captures only within 1/(2N),
       and ``ACQUIRE`` had no exit.
     - ``FINE`` frequency lock to 1/(4N) with a trickle current, time-outs
       back to ``SEARCH``, a third return ends in ``FAILED``. The window latch
       is set only while ``ref`` is low.
     - ``model`` from 4 % slow and fast at N = 28 and 31, and the logic bench
       with final counts of 62 and 66. Not built yet, listed as pending. The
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
     - ``ldo`` at ss with VREF 1.5 % high and a 1.45 mA load, run once
       outside CI on the schematic: 24.7 dB, which misses 30 dB, with 83.5 mV
       across the pass device. The pass device's gm/gds at that drop is about
       2.5. Listed as pending. The nominal ``psrr`` row is met at every corner.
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
     - I_cp follows the line's starving current through a degenerated V-to-I.
     - ``model`` prints g at every corner. Not built yet, listed as pending.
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
     - ``refloss`` for the counter's part. The logic's part is not built yet
       and is listed as pending.
   * - C2
     - serious
     - A missed reference edge left the detector's DN flip-flop set, so the
       pump ran at full current as soon as the logic released it.
     - ``timeout`` clears both detector flip-flops and holds them clear while
       high, and ``timeout`` is high while ``inj_en`` is low.
     - ``refloss`` checks that UP and DN are low after a timeout.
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
     - Logic bench and ``model``. Not built yet, listed as pending.
   * - C5
     - serious
     - Through a long reference loss at 125 °C leakage moves V_ctrl out of
       range, and the line can stop.
     - The starved stages keep a minimum current at any V_ctrl, so the line
       keeps running. A hold DAC for V_ctrl is not built yet.
     - ``line`` prints the frequency at V_ctrl = 0. The hold DAC is listed as
       pending.
   * - C6
     - serious
     - When a phase jump keeps the window from opening, ``phase_ok`` keeps its
       last value and loss of lock goes unseen.
     - Clear ``phase_ok`` once a counter cycle after the logic has read it.
     - Logic bench case. Not built yet, listed as pending.

Status of the runs
------------------

The ``pfdcp`` sweep is monotonic through zero at every corner, and its 10
mismatch samples at tt stay within 37 ps against the 80 ps row (the 22 ps budget
of R8 is missed and pending). The ``divider`` counts 28 to 31 at every corner
(R11). The ``refloss`` bench meets its rows at tt and ff and leaves UP and DN
low after every timeout (C2), but at ss it shows a 91 ps ``fb`` phase and an
18.8 ns gap, so R5 stays pending at ss. VREF stays within 0.7966 to 0.8017 V
over every corner and temperature (R6). The ``loop`` run takes
42 to 46 minutes of CPU a corner on one core of this machine at 10 ps steps, and
``step`` longer, so R9's 30-minute run limit is missed and the two-run form is
planned with the model (listed as pending). All figures are from schematic runs; the README gives them with
their benches.

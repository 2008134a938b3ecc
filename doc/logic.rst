Control logic
=============

The control logic is synthesisable SystemVerilog in ``rtl/``, with
``arete_tick_control`` as its top. Every flip-flop but six runs on the rising
edge of ``clk_div``, which the divider makes from the line and which keeps
running while the reference is lost. A 6-bit counter clocked by the reference
divides it by 64. Its bit 1 (a toggle every two reference cycles) and its top
bit (a toggle every 32) cross into ``clk_div`` through two-flop synchronisers,
and so do ``rst_n`` and ``cfg_write``. No other signal crosses. ``phase_ok`` is
made by the detector and cleared by the counter in mid-cycle, so it is already
timed to ``clk_div`` and is taken by one flip-flop.

``clk_div`` is the top bit of the divider's counter, buffered without
inversion. It rises at counter count 4, which is line count 16 after the wrap
for every C, falls at the wrap, and is low through a realign. The detector's
event comes at the wrap, so ``phase_ok`` has settled about 16 line periods
before the rising edge that samples it. The counter clears ``phase_ok`` in
counter count 6 (line count 22, 23 or 24 for C = 4, 5 and 6 or 7), during the
low phase of its clock, after that edge and before the next window.

``rst_n`` clears every flip-flop asynchronously and is released on ``clk_div``
through its own two flops. The reset state asserts ``ldo_en`` and holds the
preset without a clock, because ``clk_div`` only starts once the regulator is
up. ``ldo_en`` is high in every state.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - ``arete_tick_control``
     - top, reset release, synchronisers
   * - ``arete_tick_reference_divider``
     - divide-by-64 on the reference, the only logic on that clock
   * - ``arete_tick_reference_monitor``
     - reference loss and presence
   * - ``arete_tick_sequencer``
     - states, frequency readings, trickle, lock detection, outputs
   * - ``arete_tick_registers``
     - toggle handshake, ``CTRL``, read-back of ``STATUS`` and ``BAND``
   * - ``arete_tick_sync``
     - two-flop synchroniser

Ports
-----

.. list-table:: Ports of ``arete_tick_control``
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``clk_div``
     - in
     - divided line clock, about 25 MHz
   * - ``ref_in``
     - in
     - reference, 25 MHz
   * - ``phase_ok``
     - in
     - detector saw both edges within 120 ps in this counter cycle
   * - ``rst_n``
     - in
     - asynchronous reset, low active
   * - ``cfg_write``, ``cfg_addr[1:0]``, ``cfg_wdata[7:0]``
     - in
     - register write by toggle
   * - ``ldo_en``
     - out
     - regulator enable
   * - ``band[2:0]``
     - out
     - capacitor band, 0 slowest
   * - ``c[1:0]``
     - out
     - divider code, N = 28 + C
   * - ``inj_en``, ``realign``
     - out
     - injection enable, realign request (rising edge)
   * - ``cp_en``, ``preset``
     - out
     - pump and trickle enable, V_ctrl preset to VCM
   * - ``fll_up``, ``fll_dn``
     - out
     - trickle pulses, up makes the line faster
   * - ``sel_line``, ``ref_lost``
     - out
     - output switch to the line, and reference lost
   * - ``locked``, ``search_failed``
     - out
     - status flags
   * - ``state[2:0]``
     - out
     - sequencer state, as in ``STATUS``
   * - ``cfg_rdata[7:0]``
     - out
     - register selected by ``cfg_addr``

``model/control.spice`` holds ``arete_tick_control`` for ngspice, the compiled
logic in ``d_cosim`` under Icarus (``simulation="ivlng"``). Its ports are those
of the top level in the plan's order, with ``state2 state1 state0`` added
before ``vdd vss``. ``cfg_rdata`` is not brought out. The vvp image is compiled
from ``rtl/`` and ``benches/logic_cosim.sv`` into ``build/logic/control.vvp``
below the folder in which ngspice runs (``closed::setup`` does this). The
input bridges switch at 0.9 V with 1 ps delay, the logic answers 100 ps after an
input edge, and each output is a 0 to ``vdd`` source with 100 ps edges behind
2 kΩ. The wrapper filters ``clk_div``, ``ref_in`` and ``cfg_write`` with a 5 ps
inertial delay, because Icarus cannot take back an event of a rejected analog
step and would otherwise see a repeated edge. It delays ``rst_n`` by the same
5 ps, so that a reset held low from time zero still reaches the flops before
the first ``clk_div`` edge.

Note that one ngspice process can host one ``ivlng`` instance only, so the
model closed around this subcircuit must not use ``d_cosim`` with Icarus itself.

States
------

.. list-table:: States
   :header-rows: 1

   * - Code
     - State
     - Outputs
     - Next
   * - 0
     - ``REGULATE`` (reset)
     - ``ldo_en``, band 4, preset, pump off, injection off, output on the
       reference
     - ``SEARCH`` after 64 cycles
   * - 1
     - ``SEARCH``
     - preset, pump off, injection off, ``c`` takes the written C
     - ``FINE`` if the final count is within 59 to 71, or within 65 to 72 at
       band 0 or 56 to 63 at band 7, else ``FAILED``; ``HOLD`` on reference
       loss
   * - 2
     - ``FINE``
     - preset off, ``cp_en``, trickle pulses, injection off
     - ``ACQUIRE`` on two consecutive readings of 65; ``SEARCH`` on a reading
       outside the window that ``SEARCH`` took, once V_ctrl has reached an end
       of its range, or after 680 cycles; ``HOLD`` on reference loss
   * - 3
     - ``ACQUIRE``
     - output on the reference, ``cp_en``; ``realign`` and ``inj_en`` rise at
       cycle 8
     - ``LOCKED`` after 64 consecutive cycles with ``phase_ok``; ``SEARCH``
       after 250 cycles
   * - 4
     - ``LOCKED``
     - ``sel_line``, ``locked``, injection on
     - ``HOLD`` on reference loss; ``ACQUIRE`` after 6 consecutive cycles
       without ``phase_ok``
   * - 5
     - ``HOLD``
     - ``sel_line``, ``ref_lost``, pump off, injection off, band and V_ctrl held,
       a write to ``CTRL`` stored
     - once the reference is present, ``SEARCH`` after a stored write, a hold
       entered from ``SEARCH`` or a hold of 1250 cycles or more, else ``FINE``
   * - 6
     - ``FAILED``
     - ``search_failed``, preset, output on the reference
     - reset, or a write to ``CTRL`` once the reference is present

The search chooses the band once, and ``LOCKED`` never changes it. A band
taken at one end of the temperature range may not reach N × 25 MHz at the
other, because the line's frequency floors at the low end of the control range.
When the die then warms or cools that far, the loop loses ``phase_ok``, and the
sequencer goes back through ``ACQUIRE`` to ``SEARCH``, with ``clk_out`` on the
25 MHz reference until it locks again.

Every return to ``SEARCH`` from ``FINE`` or ``ACQUIRE`` is counted, and the
third goes to ``FAILED`` instead. The count is cleared in ``LOCKED`` and by a
write to ``CTRL``. ``SEARCH``, ``FINE``, ``ACQUIRE`` and ``LOCKED`` go to
``HOLD`` as soon as the reference is lost, before any phase or time-out rule, so
a realign is never started on a dead reference and no gate waits for a
reference edge that does not come. A hold entered from ``SEARCH`` searches again
from band 4 once the reference is present. A write to ``CTRL`` made while the
reference is lost is stored and acted on once it is present again, because
``SEARCH`` would move the output to the dead reference and stop ``clk_out``.
``sel_line`` is high in ``LOCKED`` and ``HOLD`` and in any
state while ``ref_lost`` is high, because the clock switch clears its reference
side on ``ref_lost`` and must then take the line. The realign waits 8 cycles
after the entry to ``ACQUIRE``, by which time the switch has moved to the
reference. ``realign`` stays high for one cycle of ``clk_div``. The counter
holds ``clk_div`` low during the realign, so the pulse lasts until the first
rising edge after the reference edge that ends it.

Frequency readings
------------------

A reading is the number of ``clk_div`` cycles in the last two half periods of
the divide-by-64 top bit, that is over 64 reference cycles, and a new reading
is made at every toggle of that bit (every 1.28 µs). A reading is used only if
both half periods began after the last change of band or trickle. The count
is 64 when ``clk_div`` runs at the reference frequency, and one count is
1.56 %.

``SEARCH`` is a binary search from band 4. Each reading keeps the trial bit if
the count is 64 or less and clears it otherwise, and then sets the next bit. Of
the last band kept (count 64 or less) and the band above it (count above 64),
both measured, the search ends on the band above if its count is 71 or less and
either the two counts sum to less than 130, that is the band above lies nearer
65, or the band below reads under 59. If no bit was kept, band 0 is measured
once more. With the band override the search measures the override band once.
The final count must lie within 59 to 71 (7.8 % below and 10.9 % above 64),
because the bands lie 1.16 apart and a target between two of them reads up to
8 % from 64 in both.

``FINE`` never changes band, and at an end band it can tune only one way: band 0
down and band 7 up. An end band is therefore also taken when its count lies on
the side from which ``FINE`` tunes toward 65, up to ``END_REACH`` = 8 counts
(12.5 %) from 64: band 0 with 65 to 72 and band 7 with 56 to 63. The bound is
the reach of an end band from the preset level toward the end of the control
range (at ff band 0 runs at 723 MHz at the preset level and at 633 MHz at
0.45 V, 12.4 % lower, in the ``line`` bench, schematic). A band whose reach
falls short is left by the early exit of ``FINE``.

``FINE`` trims V_ctrl with trickle pulses of whole ``clk_div`` cycles toward 65.
One cycle of trickle (I_cp/100) moves the count by 64·g/100, 0.137 at
g = 0.214 and 0.358 at g = 0.560, and the logic does not know g. A push lasts
``e·s`` cycles, where ``e`` is the count's distance from 65 and ``s`` a step in
cycles a count, and at most 63 cycles. The sequencer holds the step in quarter
cycles. It starts at 2 cycles a count (``STEP_FIRST`` = 8 quarter cycles),
which moves the line by 0.77·e at g = 0.6, so the first push never carries it
past 65. The first push is made on entry from the final count of ``SEARCH``.
After each later push in the same direction the step becomes the larger of its
last value and ``P/(M + 2)``, at most 16 cycles a count (``STEP_MAX`` = 64
quarter cycles), where ``P`` is the number of cycles pushed and ``M`` the
counts moved since the first push in that direction. A reading lies within one
count of the line, so the line has moved less than ``M + 2`` counts, and the
estimate errs on the short side. A push the other way means that the line went
past 65, so it starts a new estimate from half the step reached. A reading one
count off is trimmed only when the previous reading was the same, because a
single such reading may be the gate's own quantisation.

A reading used by ``FINE`` counts only halves of the gate that begin after the
last trickle cycle, because a reading taken over a long pulse lags the line and
the next push would overshoot. A push of 8 cycles or fewer, or one whose length
times the count error is 32 or less, ends early in the half in which it starts,
and that half still counts. Two consecutive readings of
65 with no pulse between them end ``FINE``. Their sum over 128 reference cycles
is then 130, so the line is 0.8 to 2.3 % fast, inside the fast-side capture.

``FINE`` leaves early, as a return to ``SEARCH`` that counts toward ``FAILED``,
only once V_ctrl has reached an end of its range. The logic takes this from the
count: 48 cycles of trickle pushed one way since the reading last moved 2 counts
that way, and the reading still less than 2 counts on. At g = 0.178 those
cycles move a free V_ctrl by 5.5 counts, which a reading within one count of the
line cannot hide, so a slow creep is never taken for the end of the range.

The timer of ``FINE`` is 680 cycles (27.2 µs). In the sequencer bench in Icarus
(an ideal loop, run outside CI on the present rule), ``FINE`` reached
``ACQUIRE`` from final counts of 59 and 71 at g of 0.171, 0.178, 0.2 and 0.6
within 531 cycles, and from the end-band limits (56 at band 7 and 72 at band 0)
within 601 cycles, at g = 0.178 from 72.

Reference loss and presence
---------------------------

The reference is lost when the synchronised bit 1 of the reference counter has
not changed for 3 consecutive cycles. It toggles every 80 ns, so the loss is
seen within 5 cycles of the last reference edge, before ``LOCKED`` has counted
6 cycles without ``phase_ok``. Bit 1 is used in place of a divide-by-2 so that
no toggle is hidden by aliasing while ``clk_div`` stays above 12.5 MHz. A
running reference does not leave 3 quiet cycles until ``clk_div`` is 50 % above
25 MHz. Once lost, the reference is
present again after two consecutive half periods of the top bit each last 16 to
64 cycles, which holds for ``clk_div`` from half to twice the reference rate.

Registers
---------

A write sets ``cfg_addr`` and ``cfg_wdata`` and then toggles ``cfg_write``. The
toggle is synchronised, and the address and data are taken on the cycle after
the change is seen, so they must be held for 4 cycles of ``clk_div`` (160 ns)
after the toggle. Only ``CTRL`` is written. A write that changes C, the
override enable or the override band, or that sets restart, sends the
sequencer to ``SEARCH`` from any state but ``REGULATE``, and that switches the
output back to the reference. While the reference is lost the write is stored
and the output stays on the line until the reference is present again. ``c``
follows the register while in ``SEARCH``
only.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0
     - ``CTRL``
     - [1:0] C − 4, [2] band override enable, [5:3] override band, [6] restart
       (reads 0)
     - C = 7, override off, override band 4
   * - 1
     - ``STATUS``
     - [0] locked, [1] ref_lost, [2] search_failed, [5:3] state
     - 0
   * - 2
     - ``BAND``
     - [2:0] band in use
     - 4

Counts
------

All counts are ``clk_div`` cycles, and the times assume 25 MHz.

.. list-table:: Counts and time-outs
   :header-rows: 1

   * - Count
     - Cycles
     - Time
   * - ``REGULATE`` after ``clk_div`` starts
     - 64
     - 2.56 µs
   * - ``FINE`` time-out
     - 680
     - 27.2 µs
   * - trickle pushed one way without progress, early exit from ``FINE``
     - 48
     - 1.9 µs
   * - ``ACQUIRE`` time-out
     - 250
     - 10 µs
   * - realign after entry to ``ACQUIRE``
     - 8
     - 320 ns
   * - ``phase_ok`` for ``LOCKED``
     - 64 consecutive
     - 2.56 µs
   * - missed ``phase_ok`` for leaving ``LOCKED``
     - 6 consecutive
     - 240 ns
   * - reference loss, no toggle of bit 1
     - 3
     - 120 ns
   * - presence, each of two half periods of the top bit
     - 16 to 64
     - 0.64 to 2.56 µs
   * - hold that still returns to ``FINE``
     - below 1250
     - 50 µs
   * - trickle pulse
     - e·s, 1 to 63
     - 40 ns to 2.5 µs

The hold limit of 1250 cycles stands for the time within which the line stays
within 1 % in ``HOLD``. It is a parameter of the sequencer (``HOLD_CYCLES``) and
must be set from the datasheet's droop figure at 125 °C once the hold droop
run exists.

Verification
------------

``benches/logic_reset.sv`` asserts ``rst_n`` before any clock, checks every
output bit during the reset without ``clk_div``, then for 20 cycles with it, and
then for 400 cycles after the release, and prints ``reset_unknowns``, the
number of output bits that were ever x or z.

``benches/logic_sequencer.sv`` closes the logic in Icarus around an ideal loop
(bands of 2.1 %, a trickle step of 0.16 count a cycle, capture from half a line
period slow to one and a half fast, ``phase_ok`` within 120 ps) and runs cold
starts, a failed search, stuck references in ``LOCKED`` and ``ACQUIRE``, a
phase jump, holds with the line drifted 40 % fast and 10 % slow, a long hold,
a write of C, the band override and the read-back. ``FINE`` is run at g = 0.214
and 0.560 from counts of 61 and 64 at band 4, from band 0 7.5 % fast and band 7
7.5 % slow with a reach of 10 % beyond the target (counts 68.8 and 59.2), and
at g of 0.171, 0.178, 0.2 and 0.6 from counts of 59 and 71 at band 4 and from
56 at band 7 and 72 at band 0, each to ``ACQUIRE`` without a return and without
the line passing 65, and with
band 7 12 % slow beyond its reach, where ``FINE`` must leave early three times
and end in ``FAILED``. The reference is lost in the middle of ``SEARCH`` (to
``HOLD`` within 1 µs, then a new search and lock), and C is written at the start
of a 50 µs hold (``HOLD`` kept with ``clk_div`` running until the return, then
lock at the new C).

The ``logic`` bench (``benches/logic.tcl``) runs both, and then the cases below
on the behavioural model ``arete_tick_model`` closed by ``arete_tick_control``
through ``benches/closed_model.tcl``, one ngspice run a case. Each case sets the
model's band frequencies itself, and counts a failure when its end state, flags
or time bound is missed. A case that cannot run also counts as a failure, and
the bench then exits non-zero. The bench prints ``failures``, ``cases`` and
``reset_unknowns``, and the Icarus counts as ``sequencer_cases`` and
``sequencer_failures``, which are included in ``failures``. Named cases can be
run alone (``tclsh benches/logic.tcl phase_jump``).

Events after lock or after the entry to ``ACQUIRE`` are made inside the deck,
because their time is not known before the run. A node ``since`` starts to
integrate at the trigger (1 V a microsecond), and the reference, the register
write and the drift current follow it through behavioural sources with
0.2 ns edges. A phase jump switches to a shifted copy of the reference while
both copies are low, so no runt is made. A run that waits for a lock ends
100 ns after ``locked`` rises. The cases that act after a trigger start the
regulator in 0.5 µs (``treg``) to save run time. The hold cases use a six times
larger ``kt`` and ``cloop``, which leaves the loop gain and the trickle step as
at the defaults and lets a current into the loop capacitor move the line by
40 % within the control range.

.. list-table:: Cases on the model
   :header-rows: 1

   * - Case
     - Set-up
     - Expected end
   * - ``cold_n31_slow10``, ``_slow30``, ``_fast5`` and the same at N = 28
     - band 4 10 % and 30 % slow and 5 % fast, bands 10 %, 14.3 % and 5 %
       apart so that one band lies within the search window
     - ``LOCKED`` within 40 µs of the reset release
   * - ``search_62``, ``search_66``
     - the final band reads 62.3 and 66.3 counts, bands spaced by 15 % of
       band 4
     - ``LOCKED`` within 40 µs
   * - ``search_59_g0.171`` to ``search_71_g0.6``
     - the final band reads 59.1 and 70.9 counts at g of 0.171, 0.2 and 0.6,
       bands 1.22 apart so that both neighbours lie outside 59 to 71
     - ``LOCKED`` within 40 µs through ``SEARCH``, ``FINE`` and ``ACQUIRE``
   * - ``search_fails``
     - every band at least 15 % slow
     - ``FAILED`` within 19 µs, output on the reference
   * - ``stuck_high_locked``, ``stuck_low_locked``
     - reference stops 1 µs after lock, run ends 2 µs later
     - ``HOLD`` within 1 µs straight from ``LOCKED``, ``ref_lost``,
       ``sel_line``, ``clk_div`` running
   * - ``stuck_high_acquire``, ``stuck_low_acquire``
     - reference stops 40 ns after the entry to ``ACQUIRE`` (before the
       realign), and 1 µs after it
     - ``HOLD`` within 1 µs, no ``LOCKED`` after the stop, no realign after
       the early stop, ``clk_div`` running
   * - ``return_slow10``, ``return_fast40``
     - reference stops 1 µs after lock and returns 4 µs later; from 0.5 to
       3.5 µs into the hold a current moves the line 10 % slow or 40 % fast
     - ``LOCKED`` within 40 µs of the return
   * - ``write_c_hold``
     - reference stops low 1 µs after lock and returns 50 µs later, C = 5
       written 4 µs into the hold
     - ``HOLD`` kept until the return, every ``clk_out`` phase below 0.2 µs
       (sampled every 10 ns),
       ``SEARCH`` after the return and ``LOCKED`` with C = 5 within 40 µs of it
   * - ``phase_jump``
     - reference edges 10 ns earlier, 1 µs after lock
     - ``ACQUIRE``, then ``LOCKED`` within 5 µs of the jump
   * - ``write_c``
     - C = 4 written 1 µs after lock
     - ``SEARCH``, then ``LOCKED`` with C = 4 within 40 µs
   * - ``band_override``
     - override to band 5 written during ``REGULATE``
     - ``LOCKED`` in band 5 within 40 µs

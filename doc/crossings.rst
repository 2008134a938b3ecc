Crossings
=========

The corners of the signoff configuration join slow devices with high
resistance and capacitance, and fast devices with low. Before the corners
count as closed, the shortest bench of each block is run once at five
crossings of process, temperature, supply and passives. The configuration
``crossings/crossings.toml`` holds these corners and the block benches, and
``make crossings`` runs them two simulations at a time. It is kept out of CI.
Its rows repeat the bounds of the signoff configuration, except that the
static phase error is judged on the nominal sample only. The results below
the first table come from the first line at the first four corners.

.. list-table:: Crossing corners (VREG 1.6 V at each)
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71
     - -40
     - high
   * - ``ff_hot``
     - ff
     - 1.71
     - 125
     - low
   * - ``ss_low_rc``
     - ss
     - 1.71
     - 125
     - low
   * - ``ff_high_rc``
     - ff
     - 1.89
     - -40
     - high
   * - ``ff_hot_high``
     - ff
     - 1.89
     - 125
     - low

.. list-table:: Benches and the blocks they cover
   :header-rows: 1

   * - Bench
     - Blocks
   * - ``bias``
     - ``bias``
   * - ``ldo``
     - ``ldo``, with the real bias and the running line
   * - ``line``
     - ``delay_line``
   * - ``divider``
     - ``prescaler``, ``counter``
   * - ``divider_rate``
     - ``prescaler``, ``counter``, ``refbuf``
   * - ``opening``
     - ``counter``, ``prescaler``, ``delay_line`` and ``refbuf`` together,
       at ``ss_cold`` only
   * - ``loop``
     - the whole top level on transistors, N = 31, at ``ss_cold`` only

``opening`` and ``loop`` run at ``ss_cold`` only, the corner where the
counter opens the window latest, by ``make crossings-cold`` and not by ``make
crossings``.
   * - ``pfdcp``
     - ``pfd``, with the pump and the line's detector pair
   * - ``trickle``
     - ``charge_pump``, ``loop_cap``
   * - ``outswitch``
     - ``clock_switch``, ``output_buffer``, ``refbuf``

Results
-------

Every figure below is from the schematic, run once by ``make crossings``
(103 minutes of CPU in all, 56 minutes on two cores). The ``divider`` rows come
from a later run of ``make crossings-divider`` alone, after the counter was
mended for ``ss_cold`` (15 minutes of CPU, 8 minutes on two cores).

.. list-table:: Crossing results, schematic
   :header-rows: 1

   * - Figure (row)
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_low_rc``
     - ``ff_high_rc``
   * - VREF at -40 / 27 / 125 °C, V (0.788 to 0.812)
     - 0.798 / 0.802 / 0.800
     - 0.796 / 0.800 / 0.798
     - 0.798 / 0.801 / 0.799
     - 0.797 / 0.800 / 0.799
   * - ``ldo.psrr_db`` (at least 30)
     - 35.0
     - 30.2
     - 33.7
     - 35.1
   * - ``ldo.startup_us``
     - 2.38
     - 1.37
     - 1.36
     - 2.37
   * - ``line.fmin_mhz`` (at most 700)
     - 297
     - 666
     - 466
     - 462
   * - ``line.fmax_mhz`` (at least 775)
     - 812
     - 1253
     - 880
     - 1209
   * - ``line.overlap_pct`` (at least 20)
     - 55.7
     - 60.0
     - 67.5
     - 40.7
   * - ``divider.n_c4`` to ``n_c7`` (28 to 31)
     - 28 to 31
     - 28 to 31
     - 28 to 31
     - 28 to 31
   * - ``divider.power_uw`` (at most 130)
     - 104.2
     - 115.3
     - 107.0
     - 127.0
   * - ``divider.timeout_ns``
     - 7.38
     - 3.47
     - 3.98
     - 5.80
   * - ``divider.sample_periods``
     - 15.8
     - 15.9
     - 16.5
     - 15.9
   * - ``divider.clear_periods``
     - 7.02
     - 7.60
     - 7.38
     - 7.54
   * - ``divider.ripple_end_ps``
     - 65.5
     - 601
     - 396
     - 541
   * - ``pfdcp.spe_ps`` (at most 80, nominal)
     - 3.34
     - 1.06
     - 4.75
     - 2.05
   * - ``pfdcp.updn_mismatch_pct``
     - 1.35
     - 0.28
     - 0.70
     - 0.40
   * - ``trickle.trickle_ratio_up`` (0.7 to 1.4)
     - 1.14
     - 0.96
     - 0.76
     - 1.31
   * - ``trickle.trickle_ratio_dn`` (0.7 to 1.4)
     - 0.82
     - 1.25
     - 0.94
     - 1.17
   * - ``outswitch.min_phase_ps`` (at least 500)
     - 624
     - 620
     - 633
     - 634
   * - ``outswitch.refstop_max_gap_ns`` (at most 130)
     - 119.8
     - 119.9
     - 119.8
     - 119.9

In the first run two rows were missed. At ``ss_cold`` the divider did not
count at the 1.0 GHz test clock (``sel`` did not rise twice within 80 ns), and
at ``ff_high_rc`` it drew 137.1 uW against 130 uW. The design notes give the
causes and the fixes. With them every ``divider`` row is met at the four
crossings. At ``ss_cold`` the counter clock's high phase at the wrap covers the
ripple with 65.5 ps to spare at the 1.0 GHz test clock, and ``sel`` rises
520 ps after the ``fb`` fall that opens the window, which is after the ring's
own edge at 1.0 GHz and 125 ps before it at 775 MHz.

One run failed and one budget is missed:

* ``pfdcp`` at ``ss_cold`` was voided by an ngspice error in the operating
  point of its third DC sweep: the body model of the pump's ``xhigh_po``
  filter resistor overflowed during gmin stepping. The filter resistor is now
  a ``high_po`` resistor of the same value, and the ``ss_cold`` column gives
  the rerun. Its up and down currents then differ by 1.35 %, against the 1 %
  of the pump budget (no row). The trickle reads 0.43 uA up and 0.33 uA down
  there.

Divider at the rates of the loop
--------------------------------

The ``divider`` bench clocks the divider at 1.0 GHz, whose clock phases are
shorter than in lock. ``divider_rate`` clocks the prescaler and counter as the
top level instances them (reference through ``refbuf``, the top level's wire
loads, 20 fF of gates on ``sel``) from a 0 to 1.6 V line stand-in at 700 MHz
with C = 4, at 775 MHz with C = 7 and at 350 MHz with C = 4, half the lowest
lock rate, where the counter's clock phases are twice as long as in lock. The
line reaches rates that low only in the lowest bands during the search and in
hold, and the bench has not been tied to the line's measured band 0 at each
corner. ``inj_en`` and
``realign`` are low and the reference runs at 25 MHz. Each case counts the
``tap`` edges between successive ``clk_div`` rises over four counter cycles and
prints the fewest and the most, and its rows hold both to N. The fifth corner,
``ff_hot_high``, joins fast devices with the high supply and 125 °C, where the
leakage of the counter's precharged nodes is largest.

.. list-table:: divider_rate, schematic, ``signoff sim``, outside CI
   :header-rows: 1

   * - Corner
     - 700 MHz, C = 4
     - 775 MHz, C = 7
     - 350 MHz, C = 4
   * - ``ss_cold``
     - 28
     - 31
     - 28
   * - ``ff_hot``
     - 28
     - 31
     - 28
   * - ``ss_low_rc``
     - 28
     - 31
     - 28
   * - ``ff_high_rc``
     - 28
     - 31
     - 28
   * - ``ff_hot_high``
     - 28
     - 31
     - 28

With the toggles' y keepers (design notes, Divider) the ``divider`` bench at
``ss_cold`` still counts 28 to 31 at 1.0 GHz and draws 107.7 uW, and at
``ff_high_rc`` it draws 132.5 uW against 130 uW, a miss that the signoff
corner ff shares (``divider``, schematic, ``signoff sim``, outside CI). At
``ss_cold`` and 1.0 GHz the counter clock's high phase now ends 31 ps before
p1 falls at the wrap, where it ended 63 ps after it without the keepers. No
extra ``timeout`` pulse follows, since the first pulse after ``sel`` still
comes 23.8 line periods later, and at 775 MHz the clock phase is about 260 ps
longer. The other benches have not run at ``ff_hot_high``.

``make loop-ff-hot-high`` runs the ``loop`` bench at ``ff_hot_high`` with
N = 28 (``crossings/loop_ff_hot_high.toml``). In band 2, which the search takes
there, it counts 28 edges a reference period and holds lock with 1.1 ps of
drift, 3.3 ps of static phase error and a -44.5 dBc spur (transistors started
in lock, ``signoff sim``, outside CI). The corner keeps reltol 1e-4, the
tolerance of that run, where ``loop`` at ff now takes 1e-3.

Window opening at ``ss_cold``
-----------------------------

``opening`` runs the line in band 7 at 0.917 V, the whole deck's lock level of
N = 31 at ``ss_cold`` (``loop``'s free runs), with the reference buffer,
prescaler and counter as at the top level. After a realign, the second
reference edge reaches the mux 300 and 100 ps after the ring's own edge and
100, 200 and 300 ps before it. A case is missed when the mux output follows the
ring's edge rather than the reference, that is when it lies further from the
reference's timing than half the distance between the two edges. The
reference's timing is taken at the realign release, where the reference alone
moves the mux. ``opening_reference`` allows no missed case up to 100 ps before
the own edge. A reference 200 or 300 ps before it would cut the ``fb`` high
phase below the 500 ps that a slow capture keeps, so the line holds it until
its reference enable, about 0.1 period before the own edge, and
``opening_phase`` judges the shortest ``fb`` phase of all five cases. ``loop``
is the signoff configuration's closed-loop bench at N = 31 in the band that the
search takes in Icarus at that corner (band 7).

.. list-table:: Window opening and closed loop at ``ss_cold``, schematic, ``signoff sim``, outside CI
   :header-rows: 1

   * - Figure (row)
     - Value
   * - ``opening.missed`` (at most 0)
     - 0
   * - ``opening.min_phase_ps`` (at least 500)
     - 573.8
   * - ``opening.lag_max_ps``, the 200 and 300 ps cases
     - 223.6 (28.8 in the first three cases)
   * - ``opening.sel_after_fall_ps``
     - 206.4
   * - ``opening.sel_lead_ps``, before the own edge
     - 431.5
   * - ``opening.set_lead_ps``, mux latch before the own edge
     - 245.7
   * - ``loop.lock_drift_ps`` (at most 5)
     - 2.58
   * - ``loop.spe_ps`` (at most 80)
     - 1.07
   * - ``loop.edges_per_ref`` (31)
     - 31
   * - ``loop.spur_dbc``
     - -40.65
   * - ``loop.period_pattern_ps``
     - 2.86
   * - ``loop.wrong_sign_corrections``
     - 0
   * - ``loop.min_fb_phase_ps``
     - 640.4
   * - ``loop`` CPU, s
     - 3218

A rerun of ``loop`` at ``ss_cold`` with two preroll cycles in place of four
(schematic, ``signoff sim``, outside CI) drifted 5.05 ps over its record, so
the bench keeps four. In its waveforms ``refen`` rose 558.1 to 558.5 ps after
the ``fb`` fall in every window after the realign, and ``sel`` 202.8 to
202.9 ps after it in the recorded windows.

Loop gain at the crossings
--------------------------

g = N K_T I_cp / C_loop, with K_T from this run's ``line`` bench and I_cp and
C_loop from its ``trickle`` bench, computed as in the design notes.

.. list-table:: g at the lock points, schematic
   :header-rows: 1

   * - Corner
     - I_cp (uA)
     - C_loop (pF)
     - N
     - Band
     - V_ctrl (V)
     - K_T (ps/V)
     - g
   * - ``ss_cold``
     - 36.8
     - 1.93
     - 28
     - 6, 7
     - 1.11, 0.82
     - 514, 690
     - 0.27, 0.37
   * - ``ss_cold``
     - 36.8
     - 1.93
     - 31
     - 7
     - 1.05
     - 469
     - 0.28
   * - ``ff_hot``
     - 41.6
     - 1.53
     - 28
     - 0
     - 0.61
     - 503
     - 0.38
   * - ``ff_hot``
     - 41.6
     - 1.53
     - 31
     - 0, 1, 2
     - 0.88, 0.74, 0.58
     - 438, 472, 420
     - 0.37, 0.40, 0.35
   * - ``ss_low_rc``
     - 45.0
     - 1.53
     - 28
     - 3, 4, 5, 6
     - 1.18, 0.97, 0.80, 0.62
     - 306, 431, 507, 452
     - 0.25, 0.36, 0.42, 0.37
   * - ``ss_low_rc``
     - 45.0
     - 1.53
     - 31
     - 5, 6, 7
     - 1.15, 0.91, 0.70
     - 266, 381, 426
     - 0.24, 0.35, 0.39
   * - ``ff_high_rc``
     - 34.3
     - 1.93
     - 28
     - 2, 3, 4
     - 1.10, 0.88, 0.67
     - 517, 617, 591
     - 0.26, 0.31, 0.29
   * - ``ff_high_rc``
     - 34.3
     - 1.93
     - 31
     - 3, 4, 5
     - 1.15, 0.90, 0.64
     - 421, 530, 463
     - 0.23, 0.29, 0.26

g stays between 0.23 and 0.42 at every crossing.

Closed loop at tt
-----------------

``crossings/loop_tt.toml`` runs the ``loop`` bench at typical devices and
27 °C at reltol 1e-4 with a 5 ps step limit, the tolerance of the ss loop
runs and half their step. Its corners are ``tt_fine`` at 1.8 V and
``tt_low`` at 1.71 V, and its rows repeat the limits' lock, lock count and
reference spur rows. ``make loop-tt`` runs both corners one after the other.
The corner parameters ``loop_reltol`` and ``loop_max_step`` set the deck's
tolerance and step, as ``LOOP_RELTOL`` and ``LOOP_MAX_STEP`` do in the
environment.

.. list-table:: ``loop_tt`` results, schematic
   :header-rows: 1

   * - Figure (row)
     - ``tt_fine``
     - ``tt_low``
   * - ``loop.spur_dbc`` (at most -35)
     - -36.05
     - -35.22
   * - ``loop.lock_drift_ps`` (at most 5)
     - 0.43
     - 0.23
   * - ``loop.edges_per_ref`` (31)
     - 31
     - 31

The figures are from ``signoff sim`` of commit 5a5348f (2417 and 2428 s of
CPU), with the detector replicas as they are on the main line. Replicas that
took their edge on the lower input of their select gates gave -38.59 and
-37.19 dBc and were set aside (design notes, Closed loop).

Measurement
===========

The closed-loop benches and the ``pfdcp``, ``outswitch`` and ``refloss`` block
benches reduce their ngspice waveforms to figures with the procedures in
``tcl/measure.tcl``. The file is sourced and defines the namespace
``measure``. Every procedure works in seconds and hertz, takes plain Tcl lists
and raises a Tcl error with a message that names the procedure and the cause.
A bench must let that error end the run with a non-zero exit, so a figure is
never printed from a bad input.

.. list-table:: Procedures
   :header-rows: 1

   * - Procedure
     - Returns
   * - ``read_table FILE ?SCALE?``
     - dict from vector name to its list of values, the scale column under its
       own name (``time``, or ``v-sweep`` for a dc sweep)
   * - ``column TABLE NAME``
     - the values of one vector of a table
   * - ``crossings TIMES VALUES LEVEL EDGE``
     - times at which the waveform crosses ``LEVEL`` on ``rise`` or ``fall``
   * - ``phase_errors REF_EDGES FB_EDGES WINDOW``
     - one error ``f - r`` for each reference edge ``r``
   * - ``drift ERRORS COUNT``
     - peak-to-peak of the last ``COUNT`` errors
   * - ``static_error ERRORS COUNT``
     - magnitude of the mean of the last ``COUNT`` errors
   * - ``edges_per_period OUT_EDGES REF_EDGES COUNT``
     - output edge count in each of the last ``COUNT`` reference periods
   * - ``spur_dbc OUT_EDGES F_REF``
     - largest reference sideband in dBc
   * - ``values_at TIMES VALUES INSTANTS``
     - the waveform interpolated at each instant
   * - ``average TIMES VALUES START STOP``
     - trapezoidal mean over the window
   * - ``frequency EDGES``
     - edge count less one over the time from the first edge to the last
   * - ``shortest_phase RISES FALLS``
     - shortest time between consecutive crossings of one level
   * - ``longest_gap EDGES START STOP``
     - longest time between edges, the window ends counted as edges
   * - ``asserted_after EVENTS DELAY TIMES LEVEL SIGNALS``
     - number of events after which any signal is above ``LEVEL``, ``DELAY``
       later
   * - ``largest_magnitude VALUES``
     - largest absolute value
   * - ``monotonic VALUES``
     - 1 when every value exceeds the one before, else 0
   * - ``zero_crossing XS YS``
     - the interpolated ``x`` at which ``y`` rises through zero
   * - ``pulse RISES FALLS INSTANT WINDOW``
     - the rise nearest the instant and the first fall after it
   * - ``overlap PULSES``
     - earliest fall less latest rise, negative for a gap

Waveform input
--------------

The bench writes its waveforms after the transient with ``set wr_singlescale``,
``set wr_vecnames`` and ``wrdata FILE v(a) v(b) ...``. The file then holds a
header line of names and one row per time point. Without ``wr_singlescale``
each vector brings its own time column. ``read_table`` accepts that form too,
checks that every time column equals the first and keeps only the first.

The file is rejected when it is missing or empty, when it has no header or no
data rows, when a row has a different number of fields from the header, and
when a field is not a finite number. The message gives the file and the line.

Edges and phase error
---------------------

``crossings`` finds each pair of samples that straddles the level in the
requested direction and interpolates linearly between them. A rising crossing
needs the earlier sample below the level and the later one at or above it.

``phase_errors`` takes, for each rising reference edge ``r``, the rising
feedback edge ``f`` nearest to it and returns ``e = f - r``. A positive error
means that the ring's own edge came late. The nearest edge must lie within
``WINDOW`` of ``r``, otherwise the procedure fails and names the reference edge.
A skipped edge would hide a cycle slip, so the caller passes only the reference
edges that the feedback record covers.

Lock figures
------------

The loop run records 10 locked reference cycles after settling, and the
figures use those cycles only.

.. list-table:: Lock figures
   :header-rows: 1

   * - Figure
     - Computed as
   * - drift
     - ``max(e) - min(e)`` over the last ``COUNT`` errors
   * - static phase error
     - ``|mean(e)|`` over the last ``COUNT`` errors
   * - edges per period
     - number of output rising edges ``t`` with ``r_k <= t < r_k+1``, for each of
       the last ``COUNT`` reference periods

An output edge that lands exactly on a reference edge belongs to the period
that starts there. Every count must equal N. ``drift`` and ``static_error``
fail when fewer than ``COUNT`` errors are given, and ``edges_per_period``
fails when fewer than ``COUNT + 1`` reference edges are given.

Counter and detector timing
---------------------------

The ``loop`` bench also reads the counter's and the detector's edges in the
10 recorded cycles, with the procedures of ``tcl/loopmeasure.tcl``. A cycle
runs from one rise of ``sel`` to the next, and the bench passes the 11 rises
from two line periods before the first recorded reference edge to the last
one. Every signal is taken at vdd/2, and ``fb`` at vreg/2. Times are given in
line periods, the mean ``fb`` period of the record.

.. list-table:: Counter and detector figures
   :header-rows: 1

   * - Figure
     - Computed as
   * - ``extra_timeouts``
     - ``timeout`` rises in every cycle other than its mid-cycle clear, which
       is the first rise more than 2.5 line periods after ``sel`` falls
   * - ``timeout_clears_missing``
     - cycles without a mid-cycle clear (their every rise counts as extra)
   * - ``phase_ok_setup_periods``
     - smallest time from the end of the detector's event to the ``clk_div``
       rise of the cycle
   * - ``phase_ok_hold_periods``
     - smallest time from that ``clk_div`` rise to the first fall of
       ``phase_ok`` after the event
   * - ``phase_ok_low_samples``
     - cycles in which ``phase_ok`` is at or below vdd/2 at the ``clk_div``
       rise
   * - ``min_fb_phase_ps``
     - ``shortest_phase`` of ``fb`` from the first recorded reference edge to
       the last

The event ends at the last fall of ``up`` or ``dn`` from the ``sel`` rise to
2.5 line periods after ``sel`` falls. The clear is recognised by its place in
the cycle, not by its count, so it moves with the counter's decode. Setup and
hold are signed, negative when the order is wrong. A cycle fails the bench,
without these figures, when ``sel`` does not fall in it, when it holds no
detector event, when it has other than one ``clk_div`` rise, or when
``phase_ok`` does not fall after the event.

Both ``loop`` and ``step`` print ``transistor_ns``, the simulated time of their
whole-deck runs, and ``cpu_s_per_ns``, the CPU of those runs over that time.

The model's timeout ``nto`` is fitted in ``model/fit.tcl`` from a divider deck
at the corner. The real line runs at the loop band's fitted lock point and
clocks the prescaler and the counter at N = 31, with the top level's loads on
its outputs. A realign is released by one reference pulse at 3 ns, after which
the reference stays low. The first window then waits with the ring held by the
mux until the timeout closes it, and the line runs on through the wrap.
``nto`` is the time from the ``tap`` fall that opens that window to the
``timeout`` rise, over the lock period 1/(31·25 MHz), because the model counts
its timeout from that fall. ``fit_timeout_ns`` is the time from the ``sel``
rise. The fit fails when ``timeout`` is already high as the window opens, or
when ``sel`` does not rise within one period of the fall.

A line stand-in that runs free does not serve here. Its next ``fb`` fall
clocks the window flop again one period after the window opens, which closes
the window before the timeout.

Reference spur
--------------

``spur_dbc`` works on the rising edges of the locked output alone. The ratio N
is the nearest integer to the output frequency over ``F_REF``, and the last
whole number of reference periods in the record is used (P periods, M = P·N
edges). The ideal edge grid ``t_k = t0 + k·T_out`` is fitted by least squares.
The slope is fitted separately for each of the N edge positions within the
reference period and then pooled. A single straight line fitted to a pattern
that repeats every reference period tilts with it and understates the first
sideband by 1.4 dB over two periods, which the pooled fit avoids.

The time error ``x_k = t_k - t0 - k·T_out`` becomes the phase
``phi_k = 2π·x_k / T_out``, sampled once per output period. Its discrete
Fourier coefficient at each m·F_REF (m = 1 to N/2) gives the peak phase
amplitude ``A_m = (2/M)·|Σ phi_k·exp(-j2π·m·k/N)|``, with 1/M in place of 2/M
for the bin at half the output rate. Under small-angle modulation each sideband
is ``A_m/2`` of the carrier, so the figure is the largest ``20·log10(A_m/2)``.
A perfect edge train returns the floor of −400 dBc.

Sinusoidal time modulation of peak amplitude ``a`` gives
``20·log10(π·f_out·a)``. The error Δ of the replaced edge spreads over the
reference period as a sawtooth, whose first sideband is about
``20·log10(Δ·f_out)``. The record must hold at least two reference periods
(2N edges), otherwise the procedure fails.

Block bench figures
-------------------

The three block decks write their waveforms with ``wrdata`` into the run's own
folder, and the bench's ``post`` script (``tcl/post_BENCH.tcl``) reads them from
``$SIGNOFF_DIR`` and prints the figures. A post script exits with 1 and a
message on standard error when a file is missing, empty or unparsable, or when
a vector it needs is absent.

.. list-table:: Block bench figures
   :header-rows: 1

   * - Figure
     - Computed as
   * - ``refloss_min_phase_ps``
     - ``shortest_phase`` of ``fb`` crossing 0.8 V after 11 ns, over the
       cases named on the post script's command line (``refloss`` and
       ``refloss_fast`` each run two)
   * - ``refloss_max_gap_ns``
     - ``longest_gap`` of the ``fb`` rises from 11 ns to the end of the record
   * - ``refloss_updn_after_timeout``
     - timeout rises (0.9 V) after 11 ns at which ``up`` or ``dn`` is above
       0.9 V 1 ns later
   * - ``min_phase_ps``
     - ``shortest_phase`` of ``clk_out`` crossing vdd/2 over the whole
       switchover run
   * - ``i_out_ua``
     - mean current of the switch and buffer supply from 940 to 980 ns
   * - ``i_cp_ua``
     - mean of the up-only and dn-only pump currents at 0.825 V
   * - ``updn_mismatch_pct``
     - largest net pump current over the sweep, in percent of ``i_cp_ua``
   * - ``monotonic``
     - ``monotonic`` of the vctrl steps of the 33 swept events
   * - ``spe_ps``
     - magnitude of the ``zero_crossing`` of the vctrl step against the offset
   * - ``overlap_ps``
     - ``overlap`` of the ``up`` and ``dn`` pulses at the event nearest zero
       offset

The ``outswitch`` post script prints ``min_phase_ps = 0`` when ``clk_out`` has
other than one rise from 770 to 856 ns or 30 to 32 rises from 940 to 980 ns,
or when ``tap`` in the switchover run is more than 8 MHz from 775 MHz. In
``pfdcp`` the event offset is ``phase_errors`` of ``ref`` at the mux input
against ``fb``, both at vreg/2, for reference rises 3 to 35. The vctrl step of
an event is the change of ``vctrl`` between the samples 0.3 ns before its
reference rise and before the next one (4.7 ns after the last). The run fails
without ``spe_ps`` when the step rises through zero other than once.

Tests
-----

``tclsh tests/all.tcl`` runs every ``*.test`` file under ``tests/`` in its own
interpreter. It ends with the line ``N passed, N failed`` and exits with 1 when
any test fails or a file stops before its summary. The input files for
``read_table`` and the post scripts are in ``tests/cases/``. The edge trains are built in the test
file at 775 MHz with a 25 MHz reference (N = 31).

.. list-table:: Known answers
   :header-rows: 1

   * - Input
     - Expected
   * - triangle 0 to 1.8 V in 1 ns, level 1.0 V
     - rise at 0.5556 and 2.5556 ns, fall at 1.4444 ns
   * - 1 MHz sine, level 0.5
     - rise at 1/12 and fall at 5/12 of each period, within 0.1 ns
   * - feedback 30 ps late, 20 ps early
     - +30 ps, −20 ps
   * - feedback 30 ps early and 50 ps late, then 50 ps early and 30 ps late
     - −30 ps, +30 ps
   * - errors 100, 9, 1, 4, −3 and 100, −3, 4, 1, 9, last 4
     - drift 12 in both orders
   * - errors 100, −10, −20, −30, −60 in both orders, last 4
     - static error 30
   * - 31 edges per period, one edge removed from the third of four periods
     - 31 31 31 31, then 31 31 30 31
   * - 2 ps peak at 25 MHz, 315 edges
     - −46.25 dBc within 0.3 dB
   * - 4 ps peak against 2 ps
     - 6.02 dB higher within 0.05 dB
   * - 2 ps peak, sine phase, 62 edges (two periods)
     - −46.25 dBc within 0.3 dB
   * - 1 ps at 25 MHz with 3 ps at 75 MHz
     - −42.7 dBc within 0.3 dB (the 75 MHz sideband)
   * - 10 ps sawtooth of the replaced edge
     - −42.2 dBc within 0.3 dB
   * - pure edge train
     - below −100 dBc
   * - ramp 0, 2, 4, 0 at 0, 1, 2, 4 s, at 0.25 and 3 s
     - 0.5 and 2
   * - step from 0 to 10 between 1 and 2 s, mean from 1 to 3 s
     - 7.5, and 5 for the step down
   * - phases 0.4 high first, 0.85 low last
     - 0.4 and 0.85
   * - 300 ps high and 900 ps low sampled at 10 ps
     - 300 ps within 1 fs
   * - edges 2, 3, 7, 8 in 0 to 10, gaps at the start and at the end
     - 4, 5 and 7
   * - six timeouts against 0.6 s pulses on up and dn, delay 1, 2 and 0.5
     - 2, 1 and 1
   * - step −1e-4 at 15 ps and 1.5e-4 at 20 ps
     - zero at 16.25 ps
   * - up and dn pulses in both orders, and apart
     - overlap 0.2 ns, and −0.1 ns
   * - ``refloss`` wave with phases of 0.6 ns and more after 11 ns, fb stopped
       for 9.1 ns, one timeout of two with up still high
     - 600 ps, 9.1 ns, 1
   * - ``outswitch`` wave with a 0.5 ns first line phase, supply current
       stepping from 100 to 300 uA at 950 ns
     - 500 ps, 250 uA, and ``min_phase_ps = 0`` with the line at 833 MHz or
       without the rise on ref
   * - ``pfdcp`` sweep of 33 events 5 ps apart from −100 ps, step zero at
       12 ps, pulses overlapping 130 ps at the zero-offset event
     - ``spe_ps`` 12, ``monotonic`` 1, ``overlap_ps`` 130, 20.5 uA, 0.2439 %
   * - two cycles of 10 ns at a 1 ns line period, one early ``timeout`` pulse
       in the first, events ending with ``dn`` and then with ``up``
     - 1 extra, setup 2.2 (second cycle), hold 3.1 (first cycle), 0 low
   * - smaller setup and hold in the first cycle, then in the second
     - 2.2 and 3.0 in both orders, doubled at half the period
   * - ``timeout`` 2.4 and 2.6 periods after the window closes
     - extra, and the clear
   * - ``clk_div`` before the event's end, ``phase_ok`` cleared before it
     - setup −0.5, hold 0.6, one low sample
   * - divider timeout 4.906 ns from the opening fall, 1.2903 ns period
     - ``nto`` 3.802
   * - missing, empty, header-only, headerless, short-row, non-numeric file,
       46 edges, feedback edge outside the window, instant outside the record,
       two rises in a row, falling zero crossing, pulse without its fall,
       post script without its file or vector, a record without
       ``phase_ok`` or with too few cycles, two ``clk_div`` rises in a cycle,
       a cycle without an event or a ``phase_ok`` fall, a ``timeout`` already
       high at the window
     - error with a message naming the cause

Behavioural model
=================

Each analog block of the loop has a behavioural model with the block's own
port list, so that any one block can be swapped for its transistor subcircuit.
The models are in ``model/``. The loop runs from the project root with
``ngspice -b model/loop_bhv.sp``, which compiles the line and the divider first,
or with ``make model`` from ``model/model.mk``.

.. list-table:: Model blocks
   :header-rows: 1

   * - Subcircuit
     - Ports of
     - Made of
   * - ``delay_line_bhv``
     - ``delay_line``
     - Verilog-A ``delay_line_va`` in ``model/line.va``, compiled by OpenVAF
   * - ``counter_bhv``
     - ``counter``
     - Verilog in Icarus through ``d_cosim``, ``model/divider.v``
   * - ``pfd_bhv``
     - ``pfd``
     - B-sources on 1 pF state nodes
   * - ``charge_pump_bhv``, ``loop_cap_bhv``
     - ``charge_pump``, ``loop_cap``
     - B-sources, capacitor ``cloop``

Delay line
----------

The period is linear in the control voltage,

.. math::

   T = 1/f_{0,b} - K_T\,(v_\mathrm{ctrl} - 0.8\ \mathrm{V}),
   \qquad f \approx f_{0,b} + K_T f_{0,b}^2\,(v_\mathrm{ctrl} - 0.8\ \mathrm{V}),

with ``b`` the code on ``band2..band0`` (band 0 slowest), ``K_T`` the parameter
``kt`` in s/V, and ``T`` held between half and twice ``1/f0``. The subcircuit
takes ``f0_b0`` to ``f0_b7`` and ``kt`` from ``.param`` lines of the deck that
includes it.

The mux output ``a0 = fb·(1 − sel) + ref·sel`` drives four non-inverting stages,
and ``fb`` is the inverse of the last. Each stage is a ramp ``r`` between 0 and
1 that moves toward its input level at the rate ``R`` once the input is past
midway. Its output ``u = clip((r − 0.5)/w + 0.5)`` is a linear edge of width
``w = 0.01``. The ramp ignores the first half of each input edge, so

.. math::

   R = \frac{0.5 + w/4}{T/8}

makes each stage take exactly ``T/8`` from the middle of its input edge to the
middle of its output edge. While ``sel`` is high the ring's input follows
``ref``, and the reference edge replaces the ring's own edge. A stage shortens
any pulse below ``T/4``, so the model holds for injection errors below a
quarter of a line period. ``ref_pd = NAND(ref, sel)`` and ``fb_pd = NAND(fb, sel)``
have no delay of their own. Outputs swing to ``vreg`` through 100 Ω, and
``vreg`` has no other effect.

Each simulator step is made to end on a corner of some stage, so the
trapezoidal integration is exact between corners. The run needs ``reltol`` of
1e-5. At 1e-4 the first loop error moves by 0.3 ps. An injected edge reaches
``fb`` about 0.7 ps sooner than a ring edge, which moves the locked ``vctrl`` by
0.15 mV and leaves ``g`` unchanged. ``model/line_check.sp`` prints the largest
free-running period error against ``T`` at bands 0 and 7 and both ends of the
control range (``period_error_ps``, 0.007 ps).

Divider
-------

``counter_bhv`` counts ``fb`` rises with ``N = 28 + 2·c1 + c0``. Its ``clk``
input is a 2 fF load only.

.. list-table:: Divider behaviour
   :header-rows: 1

   * - Signal
     - Behaviour
   * - count
     - 0 at the replaced ``fb`` rise, then 1 to N − 1
   * - ``sel`` set
     - on the ``fb`` fall that ends count N − 1, while ``ref`` is low and ``inj_en`` is high
   * - ``sel`` cleared
     - on the rise of ``fb AND ref``, or 2.6 ns after ``sel`` rose, which also sets the missed flag until count N/2
   * - ``realign``
     - its rise holds the count at 0 with ``sel`` high until the next ``ref`` rise, its fall or 80 ns
   * - ``timeout``
     - missed flag, realign held, the ``fb`` half period after a release, the line period
       from count 23, 24 or 25 (C = 4, 5, 6 and 7) that clears ``phase_ok``, or ``inj_en``
       low
   * - ``clk_div``
     - high from count 15 to the wrap, low through a realign
   * - ``mc``
     - high from count 4C

``clk_div`` is the counter's top bit, buffered without inversion. Counter count 0
lasts three line periods, so count 4 begins at line count 15 for every C, and
``clk_div`` rises there, falls at the wrap and stays low while a realign holds the
count. The logic samples ``phase_ok`` on that rise, about 15 line periods after
the detector's event. The cell clears ``phase_ok`` during counter count 6, in the
low phase of the counter clock, at line count 23, 24 or 25 for C = 4, 5 and 6 or 7,
and the model clears at the same count, so the clear comes 8 to 10 line periods
after the sampling edge and at least 2 before the next window.

The bridges switch at 0.8 V for ``fb`` and 0.9 V for the 1.8 V inputs, and the
outputs have 30 ps edges scaled to ``vdd``. Icarus cannot undo a rejected analog
step, so a 5 ps inertial delay on ``fb``, ``ref`` and ``realign`` removes the
repeated bridge event. The time reversal errors that Icarus may then print are
harmless.

Detector and pump
-----------------

``up`` is set while ``ref_pd`` is below 0.8 V and ``dn`` while ``fb_pd`` is. When
both have been set for ``trst = 100 ps`` a reset clears them and holds them
clear until both inputs are high again. ``clear`` forces the reset.
``phase_ok`` is sampled at the reset, high if the flags rose less than
``tok = 120 ps`` apart, and low while ``clear`` is high.

The current into ``vctrl`` is

.. math::

   i = I_{cp}\,\mathrm{en}\,(1 - \mathrm{hold})\,(\mathrm{up} - \mathrm{dn})
       + 0.01\,I_{cp}\,\mathrm{en}\,(\mathrm{fll\_up} - \mathrm{fll\_dn}).

The trickle term is not gated by ``hold``, because ``timeout`` holds the pump
whenever injection is off and the frequency lock runs with injection off. The
up and down currents are at 90 % of their value at the compliance ends that the
fit measures at its corner (``vmin`` and ``vmax`` for the main pump,
``vmin_trickle`` and ``vmax_trickle`` for the trickle) and fall to zero 45 mV
beyond. Every model case prints V_ctrl at the hand-over from ``FINE`` and at lock,
and fails outside the range where both sources work. ``preset``
connects ``vctrl`` to ``vcm`` through 1 kΩ.

Loop
----

The replaced edge's error follows ``e(k+1) = (1 − g)·e(k)`` with
``g = N·K_T·I_cp/C_loop``. The run presets ``vctrl`` to 21.5 mV below lock,
which makes the first error 100 ps, then starts injection with a realign at
35 ns that the reference edge at 50 ns releases. It prints the error
(``fb_pd`` fall minus ``ref_pd`` fall) for 16 windows from 90 ns, the
least-squares ``g`` over the errors above 2 ps, and the final ``vctrl``.

.. list-table:: Parameters of ``loop_bhv.sp``
   :header-rows: 1

   * - Parameter
     - Value
   * - ``f0_b0`` to ``f0_b7``
     - 680 to 792 MHz in 16 MHz steps, until the line bench fit
   * - ``kt``
     - 0.15 ns/V, until the line bench fit
   * - ``icp``, ``cloop``
     - 40 µA, 0.744 pF
   * - ``n``, ``band``, ``e_start``
     - 31, 6, 100 ps

.. list-table:: Behavioural loop, N = 31 and band 6 unless stated
   :header-rows: 1

   * - Figure
     - Value
   * - e0 to e7
     - 99.2, 74.4, 55.8, 41.8, 31.4, 23.5, 17.6, 13.2 ps
   * - e8 to e15
     - 9.9, 7.4, 5.5, 4.2, 3.1, 2.3, 1.7, 1.3 ps
   * - ``g_fit``, ``g_set``
     - 0.250, 0.25
   * - e0, e15 and ``g_fit`` with ``e_start = -100 ps``
     - -100.8 ps, -1.4 ps, 0.250
   * - e0, e15, ``g_fit`` and ``g_set`` at N = 28, band 0
     - 99.2 ps, 2.1 ps, 0.226, 0.226
   * - CPU time
     - 42 to 53 s on one core for 700 ns of simulated time

Phase model of the loop
-----------------------

``model/arete_tick_model.spice`` holds ``arete_tick_model``, with the port list of
``arete_tick``. One Verilog-A device (``model/arete_tick_model.va``, compiled by
OpenVAF) counts the line's phase in cycles on two counters used in turn. The
counter of the running cycle starts at the replaced edge. At the next window the
other counter starts at the reference edge (between 30 and 70 % of its swing), at the
timeout, at the own edge when no window opened, or at the end of a realign. The error
of the replaced edge is then exact,

.. math::

   e = \bigl(N - (X - Y)\bigr)\,T, \qquad
   T = 1/f_{0,b} - K_{T,b}\,(v_\mathrm{ctrl} - v_\mathrm{mid}) + K_2\,(v_\mathrm{ctrl} - v_\mathrm{mid})^2,

with ``X`` the old and ``Y`` the new counter. ``clk_div`` and the clear of
``phase_ok`` follow the divider above: ``clk_div`` is high from count 15 of the
running counter to the wrap and low through a realign, and ``phase_ok`` is
cleared from count ``nclear`` for half a line period. Every ramp that feeds an integral is
linear in time, and the step is bounded onto its corners, so the simulator steps at
the reference and ``clk_div`` rate. The up and down currents flow from the reference
edge and from the own edge moved by the path offset, and both end ``trst`` after
the later one. The file sets ``reltol`` to 1e-6, because a Newton iterate accepted
within 1e-3 moves ``vctrl`` by up to a millivolt.

.. list-table:: Parameters beyond the interface's
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``kt_b0`` .. ``kt_b7``, ``kt2``
     - K_T per band at ``vmid`` (``-1`` takes ``kt``), curvature of the period
   * - ``mdn``
     - down current over up current
   * - ``rpreset``, ``ileak``, ``tok``
     - preset resistance, droop current, ``phase_ok`` window (120 ps)
   * - ``nto``, ``trealign``
     - timeout in line periods after ``sel`` rises (2.5), realign limit (80 ns)
   * - ``nclear``
     - count at which ``phase_ok`` is cleared; the default (-1) takes N − 5, at most 25
   * - ``line_out``
     - 1 puts the line's own clock on ``clk_out``; 0 shows ``clk_div`` there and is fast

.. list-table:: Fit at a corner (``fit::corner``)
   :header-rows: 1

   * - Parameters
     - Block run
   * - ``f0_b*``, ``kt_b*``, ``kt``, ``kt2``, ``vmid``
     - line with its loads, every band at 0.6, 0.825 and 1.05 V
   * - ``icp``, ``mdn``, ``itrickle``, ``vcm``, ``cloop``
     - bias and pump at the lock point, operating points and an AC run at vctrl
   * - ``spe``, ``trst``
     - detector into the pump, events at -40, 0 and +40 ps
   * - ``treg``
     - bias and regulator enabled together, to 98.5 % of VREG

Runs: ``model/model_check.sp`` gives a free-running period error of 2e-5 ps and
g = 0.2499 against 0.25 set. The tt fit gives g = 0.294 (band 5) with g from 0.253
to 0.338 over the bands that lock at N = 28 and 31, in 38 s of CPU.

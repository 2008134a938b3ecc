Block swaps
===========

The behavioural loop at N = 31 (see the Loop section of the behavioural model
manual) is run with one block, or the prescaler and counter together, on
transistors while every other block stays behavioural. ``model/swap.tcl`` writes
each deck into ``build/swaps/NAME/`` and runs it at tt (1.8 V, 27 °C) from the
project root::

   tclsh model/swap.tcl [-cycles COUNT] [none line pfd pump divider]

Deck
----

The kit models come from the tt header that ``signoff sim`` leaves for the
``loop`` bench, copied into the run folder. Where no such header exists, the
script writes the same one from ``$PDK_ROOT``. The reference is an inverted
pulse with 80 ps edges through 100 Ω into a kit inverter. The loop is preset
until 25 ns to a ``vctrl`` that puts the first replaced edge 60 ps late, and a
realign from 35 ns is released by the reference edge at 50 ns. The error
(``fb_pd`` fall minus ``ref_pd`` fall) is recorded in 20 windows from 90 ns.
``g`` is the least-squares fit of e(k+1) = (1 − g)·e(k) over the errors above
2 ps. A swap counts as locked when the last error is within 5 ps.

Three parts of the deck differ from the behavioural loop:

* ``sel`` from the behavioural counter passes through four kit inverters with
  5 fF each (about 200 ps). The behavioural counter clears ``sel`` 25 ps after
  ``fb`` and ``ref`` are both high, and the later detector input is then a
  runt that the kit flip-flops of the transistor ``pfd`` never see.
* With the line on transistors, the time step is held to 4 ps. Icarus cannot
  undo a rejected step, and a rejected step longer than the 5 ps inertial
  delay of the divider model makes it count an ``fb`` edge twice.
* Runs with the behavioural line start without an operating point (``uic``).
  In the pump swap, the nodes on the pump capacitors (``pbias_slow``, ``vrep``,
  ``dummy``) and ``vctrl`` start from an operating point of the pump and loop
  capacitor alone, preset and held, and ``vdd`` is given its initial value.

.. list-table:: Swap settings
   :header-rows: 1

   * - Swap
     - Transistor cells
     - Band
     - ``kt``
     - I_cp
     - C_loop
   * - ``none``
     - none
     - 6
     - 0.15 ns/V
     - 40 µA
     - 0.744 pF
   * - ``line``
     - ``delay_line``
     - 5
     - 490 ps/V, fitted
     - 40 µA
     - 2.43 pF
   * - ``pfd``
     - ``pfd``
     - 6
     - 0.15 ns/V
     - 40 µA
     - 0.744 pF
   * - ``pump``
     - ``charge_pump``, ``loop_cap``
     - 6
     - 0.123 ns/V
     - 40 µA (4 units)
     - about 0.61 pF, transistor
   * - ``divider``
     - ``prescaler``, ``counter``
     - 6
     - 0.15 ns/V
     - 40 µA
     - 0.744 pF

In the line swap, ``kt`` and the lock voltage are taken from the free-running
transistor line at 0.90 V (period 1285.7 ps, from 60 ns) and after a step to
0.96 V (1256.3 ps, from 100 ns). C_loop is then set for g = 0.25. In the
divider swap, the counter's ``hold`` drives the prescaler's ``rst``. Every
setting gives a computed g of 0.25.

Results
-------

All figures come from the schematic at tt.

.. list-table:: Swap results
   :header-rows: 1

   * - Swap
     - Locked
     - First error
     - Last error
     - g seen
     - CPU time
   * - ``none``
     - yes
     - 59.2 ps
     - 0.3 ps
     - 0.250
     - 101 s
   * - ``line``
     - yes
     - 34.6 ps
     - −3.6 ps
     - 0.23 (0.39 from window 1, with an offset term)
     - 181 s
   * - ``pfd``
     - yes
     - 59.3 ps
     - −0.2 ps
     - 0.256
     - 154 s
   * - ``pump``
     - no, after 40 windows
     - 39.3 ps
     - 50.6 ps
     - none
     - 379 s
   * - ``divider``
     - yes
     - 66.7 ps
     - 0.3 ps
     - 0.250
     - 532 s

.. list-table:: Error sequences in ps
   :header-rows: 1

   * - Swap
     - Windows 0 to 9
     - Windows 10 to 19
   * - ``none``
     - 59.2, 44.4, 33.3, 25.0, 18.8, 14.1, 10.5, 7.9, 5.9, 4.4
     - 3.3, 2.5, 1.9, 1.4, 1.1, 0.8, 0.6, 0.4, 0.3, 0.3
   * - ``line``
     - 34.6, 40.0, 22.6, 12.0, 5.1, 0.6, −2.2, −3.8, −4.8, −5.3
     - −5.4, −5.4, −5.3, −5.1, −4.8, −4.6, −4.3, −4.1, −3.8, −3.6
   * - ``pfd``
     - 59.3, 44.2, 33.0, 24.5, 18.1, 13.3, 9.8, 7.0, 5.2, 3.7
     - 2.8, 2.1, 1.4, 0.9, 0.7, 0.3, 0.2, 0.0, −0.0, −0.2
   * - ``pump``
     - 39.3, 24.4, 36.4, 42.9, 47.8, 52.0, 55.6, 58.7, 61.2, 63.3
     - 65.0, 66.4, 67.4, 68.2, 68.6, 68.9, 69.0, 68.9, 68.6, 68.2
   * - ``divider``
     - 66.7, 50.0, 37.5, 28.1, 21.1, 15.8, 11.9, 8.9, 6.7, 5.0
     - 3.8, 2.8, 2.1, 1.6, 1.2, 0.9, 0.7, 0.5, 0.4, 0.3

The ``pump`` run continues from window 20 with 67.7 ps and falls by about
1 ps a window to 50.6 ps at window 39.

Open points
-----------

The transistor line drifts. Its off band capacitors have floating bottom
plates, which swing to −0.3 V with the stage output and are pumped up over
microseconds. At band 5 and 0.889 V the free-running period falls from
1291.9 ps at 20 ns to 1290.0 ps at 580 ns. The drift is the likely cause of
the −5 ps tail of the line swap and of its first error of 35 ps where 60 ps
was set. The first window after the realign grows from 34.6 ps to
40.0 ps, and the later windows fall faster than g = 0.25 predicts. Neither
is explained yet.

The transistor pump does not settle within 40 windows. The error rises to
69 ps and then falls by about 1 ps a window, so the pump delivers about
2.4 fC of net down charge per event at these errors (60 ps at 40 µA). Between
130 and 290 ns the pump's ``dummy`` node sat about 60 mV below ``vctrl``
(0.71 V against 0.775 V) and ``src_p`` sat at 0.96 V, while ``pbias_slow``
was still moving with its 0.5 µs filter. A run long enough for that filter
to settle (several microseconds) has not been made.

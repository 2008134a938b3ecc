Blocks and ports
================

Every analog block is one subcircuit in ``cells/``, named as its file. Supplies
come last in every port list. ``vdd`` is the 1.8 V supply, ``vss`` is ground and
``vreg`` is the regulated 1.6 V line supply. The top level
``cells/arete_tick.spice`` joins the blocks and is not a listed cell.

Signals made in the ``vreg`` domain (``fb``, ``tap``, ``ref_pd``, ``fb_pd``) swing
from 0 to 1.6 V. Every 1.8 V block that takes one of them starts with its own
level-restoring inverter. Signals from the 1.8 V domain drive ``vreg`` gates
directly.

Bias currents are sourced by PMOS mirrors in ``bias`` and sunk by a
diode-connected NMOS in the block that receives them. Each is 10 uA nominal.

.. list-table:: Port order
   :header-rows: 1

   * - Block
     - Ports
   * - ``bias``
     - ``en ibias_ldo ibias_cp vref vcm vdd vss``
   * - ``ldo``
     - ``en vref ibias vreg vdd vss``
   * - ``delay_line``
     - ``ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg vss``
   * - ``prescaler``
     - ``clk mc rst out vdd vss``
   * - ``counter``
     - ``clk c1 c0 inj_en realign ref fb mc sel timeout clk_div hold vdd vss``
   * - ``pfd``
     - ``ref_pd fb_pd clear up dn phase_ok vdd vss``
   * - ``charge_pump``
     - ``up dn fll_up fll_dn en hold preset vcm ibias vctrl vdd vss``
   * - ``loop_cap``
     - ``vctrl vss``
   * - ``refbuf``
     - ``ref_in ref vdd vss``
   * - ``clock_switch``
     - ``ref line sel_line out vdd vss``
   * - ``output_buffer``
     - ``in clk_out vdd vss``

.. list-table:: Signals between blocks
   :header-rows: 1

   * - Signal
     - From
     - To
     - Meaning
   * - ``ref``
     - ``refbuf``
     - ``delay_line``, ``counter``, ``clock_switch``
     - buffered 25 MHz reference, 1.8 V
   * - ``sel``
     - ``counter``
     - ``delay_line``
     - injection window, high selects ``ref`` at the mux
   * - ``fb``
     - ``delay_line``
     - ``delay_line`` mux, ``counter``
     - the ring's own output, rising edge is the replaced edge
   * - ``tap``
     - ``delay_line``
     - ``prescaler``, ``clock_switch``
     - buffered copy of ``fb`` in phase with it
   * - ``ref_pd``, ``fb_pd``
     - ``delay_line``
     - ``pfd``
     - ``NAND(ref, sel)`` and ``NAND(fb, sel)``, falling edges compared
   * - ``mc``
     - ``counter``
     - ``prescaler``
     - modulus control, high divides by 3
   * - ``timeout``
     - ``counter``
     - ``pfd`` (``clear``), ``charge_pump`` (``hold``)
     - high after a missed reference edge, through every realign, and in the low clock phase of count 6 of every cycle, which clears ``phase_ok`` after the logic has sampled it
   * - ``hold``
     - ``counter``
     - ``prescaler`` (``rst``)
     - high while realign holds the counter at zero, holds the prescaler in its wrap state
   * - ``clk_div``
     - ``counter``
     - logic
     - top bit of the divide-by-8, one cycle per N line periods. It rises on entry to count 4, 16 line periods after the wrap, falls at the wrap and is low through a realign. The logic samples ``phase_ok`` on its rising edge.
   * - ``up``, ``dn``
     - ``pfd``
     - ``charge_pump``
     - ``up`` raises ``vctrl`` and shortens the line delay
   * - ``vctrl``
     - ``charge_pump``, ``loop_cap``
     - ``delay_line``
     - control voltage, 0.45 to 1.2 V, higher is faster

The logic inputs ``ldo_en``, ``band[2:0]``, ``c[1:0]``, ``inj_en``,
``realign``, ``cp_en``, ``preset``, ``fll_up``, ``fll_dn`` and ``sel_line`` are
1.8 V levels. The code on ``c[1:0]`` is C minus 4, so N = 28 + 2 c1 + c0.

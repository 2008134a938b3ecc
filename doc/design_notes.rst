Design notes
============

Each note gives a failure met while the blocks were designed, its cause and its
fix. Figures are from schematic runs unless a note says otherwise.

Delay line
----------

The first ring used ``pfet_01v8`` at L = 0.5 um for the starving and bias
devices and ran at only 240 MHz. At that length the regular PMOS threshold is
close to 1 V, which leaves almost no overdrive under 1.6 V. The starving PMOS,
its diode and its mirror are now ``pfet_01v8_lvt``.

With starving devices eight times their bias diodes, V_ctrl moved the frequency
by less than 2 % over its whole range. The stages were limited by their
switching devices, not by the starving current. The mirror ratio was cut to
about 2.5 so that the starving current sets the delay.

A minimum current through an ``xhigh_po`` resistor was expected to rise when hot
and offset the slow corner. The kit's poly resistors show no temperature
coefficient in simulation, only their corner shift, so that compensation does
not exist. At the crossings the line was faster hot than cold, and band 0 at ff
and 125 °C ran at 753 MHz, above the 700 MHz row. A long triode NMOS with its
gate on ``vreg``, whose current falls when hot, now carries part of the minimum
current. Band 0 at ff and 125 °C runs at about 665 MHz.

The step from band 6 to band 7 is the largest relative step, about 11 %, and
early sizings left only 5 to 17 % overlap there at ss. The V_ctrl gain was
raised until every band spans at least 15 % at ss. The smallest overlap is now
about 48 %, and K_T is steep (about 565 ps/V at 775 MHz, tt) as a result.

With ``nf=`` on the wide starving and switch devices, runs with and without the
``ngbehavior=hsa`` start-up setting disagreed by 3 to 4 % in frequency. These
devices are kept single-finger in the schematic and will be folded in layout.

The reference reached ``NAND(ref, sel)`` as a sharp 1.8 V edge (68 ps, 10 to 90 %
at tt) while ``fb`` came from the slow fourth stage (157 to 177 ps), so
``NAND(fb, sel)`` switched about 21 ps later and the ``pfdcp`` zero-charge point
sat 17.5 ps (tt) to 24.4 ps (ss) off. Sharpening ``fb`` with two more inverters
cost 10 % of the ring frequency. The reference now enters the ``vreg`` domain
through a minimum inverter and a copy of the ``fb`` driver with a copy of the
``fb`` load, and both ``NAND(ref, sel)`` gates take that node (``ref_vreg``). The
two NAND delays agree within 4 ps at every corner. The copy adds about 120 ps of
latency at tt, so every static phase error is measured from ``ref_vreg``.

The line was scaled for its drawing on a side branch (``h_line``, commit
f3af017). A floorplan folds the ring into two rows so that ``fb`` ends beside
the mux, and the wire loads come from its route lengths and Magic's nominal
capacitance for the kit (about 85 aF/um on li, metal 1 and metal 3). Gates,
drivers, replicas and the V-to-I are three times wider, the starving mirror
ratio is 3.0, and the band bank has seven groups per stage in thermometer
order, each 1.16 times the next, because a 1:2:4 bank cannot give the 2.1
ratio from band 1 to band 6 with 20 % overlap at one corner. The off plates
are held through transmission gates, and the plate divider is 36 kohm. The
line then spans 342.5 to 1179.2, 261.2 to 982.4 and 480.0 to 1468.1 MHz at tt,
ss and ff, N = 28 and 31 lock in bands 4 and 4, 5 and 6, and 1 and 2, the
drift over 1 us is 0.0006, 0.021 and 0 ps, and the line draws 0.88 to 1.27 mA
at lock (``line``, schematic, ``signoff sim``, outside CI). ``loop`` at tt met
every row (drift 0.39 ps, spur -35.97 dBc, period pattern 4.53 ps). At ss the
forced windows came 61 to 102 ps from lock and the loop was still settling in
its record (spur -31.79 dBc, pattern 20.71 ps), ``window`` at ss never opened
for the reference 320 ps late, and one operating point of the ``line`` bench
put the plate at -0.80 V on the ``xhigh_po`` divider. The branch is not merged
until those are repaired.

A second branch (``h14``) merged the scaled line with the landed counter and
started both loop decks from the running levels of the line's slow nodes
(regulator and plate level), read from a line and regulator settle run, with
the first reference edge at 2 ns and free-run levels at least 15 mV apart
(the loop deck of commit 54981f9, run before that commit's counter changes
below). At ss the loop then started 1.96 ps from lock, drifted 2.67 ps and
counted no correction of the wrong sign (``loop``), and ``step`` counted none in
10, against forced windows 33 to 48 ps off (schematic, ``signoff sim``, outside
CI). The free run read K_T at 387.4 ps/V against 430.1 ps/V fitted. The scaled
line still gave a spur of -33.96 dBc, a period pattern of 10.33 ps and a static
error of 6.72 ps at ss, and the step's model error was 170 %, so the start is
repaired but the ss rows are not. V_ctrl stayed flat through the reference
period within 0.1 mV outside the pump event, while the output period fell
steadily by about 3.7 ps from the first periods after the injected edge to
the last. With the regulator resized for 0.3 to 3.0 mA (``h_ldo``), the
wider ``sel`` driver and the counter's shorter restart path (see Divider) (``h14``, commit
61772f5), the spur at ss was met at -36.38 dBc, with a start 3.61 ps from lock and a
drift of 1.48 ps, but the pattern grew to 11.92 ps and the static error to
7.12 ps (``loop``, ss, schematic, outside CI), so the ramp does not come from
the regulator's recovery alone.

The ``window`` bench at ss found no release in its latest case (own edge 319 ps
late), because ``sel`` now drives three times the gate load and rose over about
200 ps, so the reference reached the mux 50 ps after ``sel`` crossed half
supply and the open gate's pulse (90 ps) was too short to set the latch. A
second open gate in parallel did not help. The counter's ``sel`` driver, and its
copies in ``window`` and ``pfdcp``, were made three times wider, and the case
then released 123.2 ps before the fall (``window``, ss, schematic, outside CI).

The fitted model on the scaled line failed at ss. The relock from 4 % slow
ended in ``FAILED`` and the cold start at N = 28 from 4 % slow ran out in
``FINE``. The bands are 1.16 apart at the preset level (642, 746 and 864 MHz for
bands 5 to 7 at ss), so a target between two bands reads counts up to 8 %
from 64 in both, outside the search's 6 % window. With the window widened to
counts of 59 to 71 the relock at ss took 37.4 us and the cold starts and
relocks at tt and ff locked (28.8 and 32.3 us at tt, 23.6 and 23.3 us at ff, commit 0037072),
but the N = 28 cold start at ss still ran out in ``FINE``, whose trickle and
timer are sized for counts of 61 to 67, and g reached 0.613 at ff against 0.6
with the fixed pump current (``model``, schematic, outside CI). The search
window, the trickle and timer of ``FINE`` and the pump reference have to be
sized together for the scaled line before it can be merged.

The side branches of the scaled line were lost with their machine, so the line
was built again from the description above, on a branch that is not merged.
Against the first line every gate, driver and replica of the mux, the window
latch and the detector pair is three times wider, and so are the ``fb`` and
``tap`` drivers (9/4.5 and 6/3 um) and the reference copy (3.78/1.92 and
9/4.5 um). The stage is a 54 um ``pfet_01v8_lvt`` and a 36 um
``nfet_01v8_lvt`` starving pair at L = 0.5 um around a 12/6 um inverter, fed by
18 um and 12 um diodes and a 12/1 um V-to-I NMOS into three 7 kohm
``high_po`` resistors, with three 36 kohm ``xhigh_po`` resistors and a
1.26/1.45 um triode NMOS for the minimum current. Each stage carries seven
``cap_mim_m3_1`` groups of 25.9, 22.3, 19.3, 16.6, 14.3, 12.3 and 10.6 fF, the
smallest leaving first, so that group k is out at band k and above. Each group
has an lvt switch of 0.25 um a fF and an off-plate hold of an ``xhigh_po``
resistor of about three times 1/(wC) at 700 MHz (26 to 64 kohm) in series with
a minimum transmission gate to the plate level. A static decode of minimum
gates in the ``vreg`` domain turns the 3-bit band into the thermometer code.
The plate divider is two 36 kohm ``high_po`` resistors with the 130 fF MIM,
because the ``xhigh_po`` divider let one operating point put the plate at
-0.8 V. The wire loads come from a two-row floorplan at 85 aF/um (stage output
and bank 50 um, ``fb`` 40 um, bias rails 130 um, plate rail 210 um). With the
counter's ``sel`` driver three times wider the line spanned 306 to 1096, 233
to 911 and 430 to 1370 MHz at tt, ss and ff, with band steps of 1.155 at the
preset level, a headroom over 775 MHz of 41.5, 17.5 and 76.8 %, a drift over
1 us of 0.0006, 0.021 and 0 ps, K_T at band 4 of 704, 833 and 520 ps/V, and
1.07 to 1.26 mA drawn at the lock points (``line``, schematic, ``signoff sim``,
outside CI). Every line row was met, and the bench's copy of the search rule
took bands 4 and 5, 6 and 6, and 2 and 3 for N = 28 and 31.

Two benches failed on that line. The ``line`` bench's run of band 0 at 0.6 V
at ss found no fourth rise and read 1 MHz, because the first band there runs
at 233 MHz while the sweep's runs ended at 20 ns. In a clean-clone CI run of the
branch the fit's tuning deck stopped ``model``, ``loop`` and ``step`` at tt
and ss with a measure out of its interval, because each of its runs lasted 9 ns
and three periods of band 0 take up to 13 ns. The sweep's runs now last 30 ns,
and the fit's last 16 ns for bands 0 and 1 and 12 ns for bands 2 and 3.

The scaled line then landed on the main line together with the counter's
``sel`` driver of 9/4.5 um (``xps3`` and ``xns3``, with the same change to its
copies in the ``window`` and ``pfdcp`` decks) and the regulator resized for
loads of 0.3 to 3.0 mA, whose ``ldo`` deck adds a fixed 1.3 mA load, the scaled
line's largest current at lock, with a PSRR row at that load. In the first
clean-clone CI run of the landing, the line rows were met at every corner
(headroom 41.5, 17.5 and 76.8 %, drift 0.0006, 0.021 and 0 ps, bands 4 and 5,
6 and 6, 2 and 3 for N = 28 and 31 at tt, ss and ff), and the regulator met
PSRR of 31.9 dB or more at every load. In that run ``loop`` and ``step`` ran
out their 40 and 45 minutes, because five other simulations shared the
machine's cores, so they gave no figure there.

The ``window`` deck still preset the line with the first line's band and
control level, which ran the scaled line at 891 MHz at ss. At that rate the
reference of the case with the own edge 319 ps late reached the mux too soon
after ``sel`` rose for the open gate to set the latch, and ``selm`` never fell.
The deck now runs bands 5, 7 and 3 at the fitted lock points of N = 31 at tt,
ss and ff (0.914, 0.614 and 0.888 V), near 778 MHz at every corner, as the loop
runs the line. The release then came 124.4, 108.8 and 114.0 ps before the
``fb`` fall (``window``, schematic, ``signoff sim``, outside CI).

The divider's power rose from 128.4 to 132.8 uW at ff with the three times
wider ``sel`` driver and the scaled line's three times wider gates on ``sel``
(``divider``, schematic, first CI run of the landing), over the 130 uW row. That
charge is drawn from the counter's ``vdd`` once a reference period. A buffer
of the line's own on ``sel``, placed beside the mux, would take it off the
divider and shorten the wire that the counter drives.

Divider
-------

The counter's operating point did not converge. The outputs of the TSPC flops
float while their clock is low, and in the ripple counter each floating output
clocks the next flop, so the DC solution had no defined state. A weak keeper
inverter (W = 0.42 um, L = 1 um) on every TSPC output gives each node a DC path.

The window flop set ``sel`` again when the timeout latch released its reset, 16
line periods after the window. Its clock had been gated off in the high state,
so the flop stayed in evaluation. The window clock is now a NOR that rests low,
so the gated-off flop waits in precharge.

The divider first drew about 165 uW at 775 MHz against a 130 uW budget, because
the ``fb``-clocked retiming and window flops ran on every line period. Their
clocks now run only through count 7 and while ``sel`` is high. The divider draws
121 uW at tt, 116 uW at ss and 132 uW at ff (``divider`` bench).

The first window flop let ``sel`` fall one line period after it rose, because
the next ``fb`` fall clocked it again. With a missing reference and a running
line the window closed early and not by the timeout. The flop's input now holds
it set through ``sel`` until a reset.

Realign did not start injection in phase. The counter was held at zero but the
prescaler, which had no reset, stopped in whatever state the ring left it, so
the first window after the release came about two line periods early and timed
out. The prescaler now has a reset, driven by the counter's ``hold`` output. A
first reset to u = 0, v = 0 opened the first window one line period early,
because after every counter wrap the prescaler sits at u = 0, v = 1 and its
next count takes three clock edges. The reset now forces u = 0, v = 1, and the
first window lands on edge 31 at tt, ss and ff.

A direct pull-down on u in the reset made the ``divider`` operating point fail
at ss with an out-of-range error from a poly resistor body. It was removed,
because the forced precharge node clears u on the first high clock phase.

With realign already high in the operating point, ``hold`` never asserted,
because the realign limit capacitor is charged in DC and the limit has already
expired. Every bench raises realign after the operating point.

In every locked cycle ``timeout`` pulsed shortly after the window opened, as
well as at count 4 where it was meant to. A copy of the ``divider`` bench whose
line ran on through the wrap (C = 7, 1.0 GHz stand-in, schematic, ``signoff
sim``, outside CI) showed the pulse 1.17 ns after ``sel`` for 247 ps at tt and
1.39 ns after it for 353 ps at ss. The count-4 decode NAND(p2, o1, o0) was not
gated by the counter clock, and a ripple counter passes 110 and 100 on its way
from 7 to 0, so the decode fell 0.97 ns after ``sel`` for 266 ps at tt. The
bench had not shown it, because its line stopped after the window and the
counter never wrapped. The mid-cycle pulse now comes from count 6, decoded as
NAND(p2, p1, o0, clkb) like the terminal count, so it lasts for the low clock
phase of count 6 and no ripple state reaches it. In the same run the first
``timeout`` after the window is then that pulse, 25.8 ns after ``sel`` at tt
and 26.0 ns at ss.

``clk_div`` was buffered through one inverter from p2, so it followed the
inverse of the top bit. It rose at the wrap, about 1 ns after the detector's
event and together with the pulse above, and stayed high through a realign,
while the behavioural divider rose at count 16 of the line and was low in
realign. ``clk_div`` is now the top bit, buffered without inversion. It rises
on entry to count 4, 16 line periods after the wrap for every C, falls at the
wrap and is low while realign holds the counter at zero. The clear at count 6
then comes about 10 line periods after the sampling edge, because the pulse
waits for the low phase of the counter clock two periods into count 6.

At ss and -40 °C the divider did not count at the 1.0 GHz test clock, because
the window was never armed. The first retiming flop's output rose only to
0.86 V in its half ``fb`` period, since its W = 0.64 um pull-up was too weak
against the L = 1 um keeper at that corner, and the keeper pulled it back. The
pull-up is now W = 0.84 um, as in the toggle flops.

At the same corner the divider then drew 176.4 uW. After every realign the
minimum PMOS that returns ``seenb`` high met the keeper of the realign release
flop and settled at 0.55 V, which held a static current through both and would
have kept the next realign from holding the counter. That PMOS is now
W = 1.26 um, and the power there is 104.2 uW (``signoff sim``, outside CI).

In the ``loop`` bench on the first counter at tt, ``timeout`` rose 1.318 ns
after ``sel`` in each of the 10 recorded cycles, for 241 ps, besides the
mid-cycle clear at 20.9 ns (10 extra pulses). The count-4 decode that drove it
was not gated by the counter clock and saw the ripple pass through 100 as the
counter wrapped from 7 to 0. ``clk_div`` rose at the wrap, 0.27 line periods
after the end of the detector's event, and the early pulse cleared
``phase_ok`` 0.18 periods after that edge, so the sample raced the clear
(``loop``, transistors, ``signoff sim``, outside CI). The divider bench had
missed the pulse, because its line stand-in stops after the window. The
timeout is now decoded at count 6 and gated by the counter clock like the
terminal count, and ``clk_div`` is the top bit itself. The bench now prints
the extra pulses and both margins of ``phase_ok`` at every corner (see the
measurement document). With that counter at tt it counts no extra pulse,
``clk_div`` rises 15.3 line periods after the event and ``phase_ok`` is
cleared 9.9 periods after that edge, because the count-6 pulse waits for the
low phase of the counter clock, two periods into count 6 (same run form).
At ss and ff the figures are 15.4 and 9.9, and 15.3 and 9.9 periods.

The scaled line's gates are three times wider, so ``sel`` drives three times
the gate load, and on that line ``window`` at ss found no release in its latest
case (see Delay line). The counter's ``sel`` inverter is now three times wider
(``xps3`` 9 um, ``xns3`` 4.5 um), and so are its copies in ``window`` and
``pfdcp``; the NOR before it keeps its size. On the landed line it moved
``window``'s release margin to 108.7, 79.6 and 119.0 ps at tt, ss and ff
(129.9, 113.4 and 128.8 ps before): at ss the window latch opens 25 ps sooner,
the injected edge enters the mux 22 ps sooner and the next ``fb`` fall comes
33 ps sooner, while the release stays where ``fb`` and the reference set it.
``sel`` now opens 347.1, 430.4 and 288.3 ps after the ``fb`` fall (331.5,
409.4 and 277.1 ps), since the NOR drives three times the gate, and the
divider draws 117.3, 107.4 and 131.1 uW (115.2, 105.8 and 128.4 uW), over the
130 uW row at ff (``divider``, ``window``, schematic, ``signoff sim``,
outside CI).

On the scaled line (branch ``h19_line``, commit 8860bb9, with these changes)
the divider draws 118.4, 109.2 and 132.8 uW at tt, ss and ff. In a copy of the
ff power run the scaled line with the first 3 um driver drew 130.6 uW, so the
line's larger ``sel`` load alone passes the row, and the wider driver adds
1.8 uW. The NMOS of the driver back at 1.5 um saved 0.6 uW (131.8 uW), and a
NOR pull-down twice as wide cost 0.9 uW (133.3 uW), so no size of the ``sel``
driver meets the row there. ``sel`` opens 364.6, 452.9 and 301.8 ps after the
``fb`` fall. No operating point of that line converged in the ``divider``
deck, and its pseudo-transient start ran over 25 minutes; the deck now starts
the line's mux low, as the other decks that run the line do.

The ``window`` deck opens ``sel`` 120 ps after the ``fb`` fall, through 1 kohm
and 60 ps edges, so ``sel`` crosses half supply about 200 ps after the fall at
ss, while the counter's own ``sel`` reaches 0.9 V 430 ps after it on the landed
line (``divider``). The deck's latest case, an own edge 300 ps late, puts the
reference at the mux about 340 ps after the fall at 775 MHz, before the
counter's ``sel``, so that case is met only for the deck's earlier window.

The prescaler's count 0 lasts three line periods, so the counter cell's
``clk_div`` rises at line count 15 and ``phase_ok`` clears at 23, 24 or 25,
while the model made 16 and 24 to 26. The model and its behavioural counter now
follow the cell. The loop deck at tt measured 15.28 line periods from the
detector's event to the sampling edge and 9.88 from that edge to the clear
(``loop``, schematic, ``signoff sim``, outside CI).

At ss, 1.71 V and -40 °C (``ss_cold``) the closed loop on the first counter did not hold lock at
N = 31 in band 7, the band that the search takes there. Started in lock, the
whole deck's error swung from +137 to -189 ps and back within about 11
reference cycles, a drift of 174.9 ps over the ten recorded cycles against
5 ps, while the count (31) and the mean error (16.4 ps) met their rows
(``loop`` at ``ss_cold``, transistors, ``signoff sim``, outside CI). The
window flop's path from the ``fb`` fall to ``sel`` (the window clock NOR, both
TSPC stages, the ``sel`` NOR and the driver) took 525 ps there, so ``sel``
rose 113 ps before the ring's own edge at 779 MHz, and the mux latch
(``setn``, ``selm``, ``selb``) needs about 205 ps after ``sel`` at that corner.
It set 92 ps after the own edge, so near lock the mux passed the own edge and
the ring ran free between windows. The ``opening`` bench, which opens the
window from the real prescaler and counter, missed the reference in all five of
its cases, from the own edge 300 ps early to 300 ps late (``signoff sim``,
outside CI). The ``window`` bench opens ``sel`` at a typed-in time, the loop
had run at tt, ss and ff only, and the crossings had judged only the divider's
counts. The mend below meets the ``opening`` rows; the loop at ``ss_cold`` follows it.

A first mend was built and set aside. A three-input NOR ``opening`` of ``fb``,
``dwn`` and ``wrst`` (PMOS stack of three 2.52 um devices with ``dwn`` at the
supply, ``wrst`` in the middle and ``fb`` at the output, three NMOS of 0.42 um,
the one on ``fb`` lvt) pulled ``seln`` down through a 2.52 um lvt NMOS
(``xns0``) from the ``fb`` fall while the window was armed, two stages ahead of
the window flop, and ``win`` then held ``sel`` until the reset. The ``seln``
pull-up became a stack of three 1.89 um PMOS (gates ``opening``, ``win`` and
``hold``), so that the NOR never met the pull-up and ``seln`` still rose as
fast. At ``ss_cold`` ``sel`` then rose 206.5 ps after the fall and the latch set
225 ps before the own edge, ``opening`` took the reference in every case, and
the loop held lock with a drift of 2.04 ps, a static phase error of 0.80 ps and
a spur of -40.8 dBc (1409 s of CPU). At tt and ss the loop held every row it
held before (drift 0.23 and 2.31 ps, spur -37.1 and -42.8 dBc),
``refloss_fast_phase`` was met at every corner (606.3, 566.8 and 613.3 ps) and
``refloss_running`` too (7.93 ns at ss). The divider drew 120.7, 112.1 and
136.2 uW at tt, ss and ff. It was not kept alone, because at ss the first
capture of the line 0.3 % slow at N = 31 in ``refloss`` then took a reference
that reached the mux 160 ps before the ring's own edge, which cut the ``fb``
high phase to 485.0 ps against the 500 ps of ``refloss_phase`` (559.1 ps
before). The late window had refused that reference, since its latch set only
15 ps before the own edge at ss. A window timed by gate delays that met both
rows would have to set the latch later than about 485 ps after the fall at ss
and earlier than about 600 ps at ``ss_cold``, where the same path is slower.
Every figure of this paragraph is from the schematic, ``signoff sim`` or plain
ngspice on copies of the decks, outside CI.

The mend kept is that opening gate (``xpo5`` to ``xpo7``, ``xno5`` to
``xno7``, ``xns0``, and the pull-up stack ``xps1``, ``xps6``, ``xps2`` in the
counter) with the decision split beside the mux. The reference's select gate
(``xrefsel``) takes ``refen`` in place of ``selm``. ``s3`` drives one inverter
that switches every period (PMOS 0.42 um, lvt NMOS 2.1 um, so it trips early
on the slow ``s3`` rise), ``selm`` a minimum inverter, and a NOR of the two
outputs makes ``refen`` (two 4.41 um PMOS in series with ``selm``'s inverse at
the supply, two 0.42 um lvt NMOS, 1.7 fF of wire). The latch still sets early
and ``selb`` holds the own edge, but a reference that comes before ``refen``
waits for it. With the period held by the loop, ``s3`` rises 450 to 465 ps
after the ``fb`` fall at every corner, and ``refen`` rose 523, 533, 542 and
559 ps after it at ff, tt, ss and ``ss_cold``, 81 to 117 ps before the own
edge. In the ``ss_cold`` closed loop's own waveforms (``loop`` at ``ss_cold``
with two preroll cycles, schematic, ``signoff sim``, outside CI) ``refen`` rose
558.1 to 558.5 ps after the ``fb`` fall in every window after the realign, and
``sel`` 202.8 to 202.9 ps after it in the recorded windows. ``loop`` prints the
enable's timing over its recorded windows (``refen_after_fb_fall_ps``): 530.2
to 530.3, 540.3 to 540.5 and 521.7 to 521.9 ps at tt, ss and ff in the
clean-clone CI run of commit 1cff02d. A slow ring's edge then moves by at most about 0.1 period and no ``fb``
high phase falls below about 540 ps, while the detector's replicas, which
``refen`` does not gate, still measure the reference's whole error. This is
the third form of the Reference-loss deck notes, which refuses no edge and
holds no timeout.

With it, ``opening`` at ``ss_cold`` (line at 0.917 V, 778.7 MHz) opens ``sel``
206.4 ps after the ``fb`` fall and sets the mux latch 245.7 ps before the own
edge. The mux takes the reference with the own edge 300 and 100 ps early and
100 ps late (largest lag 28.8 ps), and with the reference 200 and 300 ps before
the own edge it moves the edge by 72 ps toward it, with no ``fb`` phase under
573.8 ps. ``refloss``
gives 543.8, 551.7 and 539.1 ps and gaps of 6.13, 7.94 and 4.67 ns at tt, ss
and ff with no detector left on, and ``refloss_fast`` 607.1, 568.9 and
613.8 ps and 6.24, 8.06 and 4.75 ns, so ``refloss_running`` and
``refloss_fast_phase`` are met and ``refloss_fast_running`` stays missed at
ss. ``window`` keeps a release margin
of 397.6, 377.5 and 415.4 ps at tt, ss and ff with the mux at 94.0 % of VREG or
more. The model at ss starts cold in 35.2 us and relocks in 37.5 us, with
g_min 0.159. The divider draws 121.9, 112.8 and 137.6 uW at tt, ss and ff: the wider
pull-up stack and the NOR's gates cost about 3 uW at ff, where the row is
missed already. (Schematic, ``signoff sim``, outside CI.)

On this line the ``loop`` bench's first start ran away at ss. That start forced
V_ctrl through three windows that came right after the line's start from rest,
and the windows read the own edge 72, 146 and 183 ps after the reference in a
copy of the deck (524.5 ps at the third in the bench's run), because the line
runs up to about 270 ps slow in its first reference period, more than the
enable lets a window take back, and the forced V_ctrl keeps the pump out. The
bench stopped at its 20 mV start guard. A start that forced the line 0.5 %
fast, as ``FINE`` leaves it, let the ss loop run but drifted 25.1 ps (4.88 ps
at tt, 7.96 ps at ``ss_cold``), since the release then came 20 to 24 ps from
lock and four preroll cycles did not settle it. The bench now starts the
forced windows after a second realign timed as the sequencer times it (rising
after ``clk_div``, released by the next reference edge, falling 16.5 line
periods later), as every lock in the product starts. In copies of the deck cut
after three closed windows, three forced windows then read 8.5, 105.1 and
73.5 ps at ss, 41.1, 47.5 and 19.7 ps at tt and 42.9, 62.5 and 37.1 ps at
``ss_cold``. The realign's own stop of about 20 ns makes the 105 ps at ss: the
line restarts with VREG high and runs slow in its second period. Released at
the third reference edge in place of the second, the same windows read within
2 ps of these at tt and ss, so the second edge is kept. With three forced
windows the correction at ss took in that slow period and released the loop
about 30 ps from lock, and the ten recorded windows drifted by 16.2 ps (read
from the run's waveform, since the run stopped at the bench's check of the
realign's timing, which then rose 0.6 ns before ``clk_div``). Released at the
start level with no correction, the loop drifted 2.90 ps at tt and 5.53 ps at
ss, and 4.6 ps at ``ss_cold`` read from the waveform of a run that stopped at
the same check. With five forced windows and the correction the
recorded windows drifted 1.37 ps at tt and 0.85 ps at ss, with static phase
errors of 10.4 and 7.7 ps, spurs of -36.67 and -42.56 dBc and period patterns
of 11.87 and 8.95 ps, and that start is kept (``loop``, transistors,
``signoff sim``, outside CI, with the realign 0.57 and 0.11 ns after
``clk_div``; the bench now raises it 16.8 line periods after the reference
edge, about 0.4 to 1.3 ns after ``clk_div`` from ``ss_cold`` to tt, and checks
that it comes within 2 ns after it). The ``step`` bench takes its step at the
seventh window, the second closed one.

With that start the closed loop at ``ss_cold`` holds lock in band 7 at N = 31:
31 edges a reference period, a drift of 2.58 ps over the ten recorded cycles,
a static phase error of 1.07 ps, a spur of -40.65 dBc, a period pattern of
2.86 ps, no correction of the wrong sign and no ``fb`` phase under 640.4 ps;
the forced windows read 36.7, 56.8, 34.7, 25.9 and 23.4 ps and the release
came 0.37 ps from the predicted static error (``make crossings-cold``'s
``loop``, transistors, ``signoff sim``, outside CI, 3218 s of CPU beside a CI
run). In its waveforms ``sel`` rises 205.8 to 205.9 ps after the ``fb`` fall
and 434.9 to 435.5 ps before the ``fb`` rise in every recorded window, where
``opening`` gives 206.4 and 431.5 ps.

Two sizings of the enable failed before. A minimum NAND of ``s3`` and ``selm``
into a 2.52 um inverter put ``refen`` 141 to 228 ps after ``s3``, after the own
edge at ``ss_cold``. A NAND with 1.68 um lvt pull-downs came in time and held
the ``ss_cold`` loop (drift 3.08 ps), but it loaded ``s3`` differently in the
window's periods, where its output switches, and the tt spur went to
-35.19 dBc and the period pattern to 12.95 ps.

On the enable's first branch ``refloss`` at ss missed
``refloss_detector_clear``. In the 0.3 % slow case the operating point put the
first inverter of the counter's replica delay at -40 V, with the internal
nodes of its ``xhigh_po`` resistor at -74 and +35 V, so ``seld`` rose early
and never fell. Every window then set the missed-edge latch as it opened, a
0.3 ns ``timeout`` pulse cleared the detector between its two edges, and DN
stayed on until the next window. The ``refloss`` and ``loop`` decks now start
the five replica inverters and ``seld`` at their idle levels too.

``opening`` asks the mux to take the reference up to 100 ps before the own
edge. Taken 200 and 300 ps before it, the reference would cut the ``fb`` high
phase to about 445 and 345 ps against the plan's 500 ps rule for a slow
capture, so those two cases are judged on the shortest ``fb`` phase only, under
a second row (``opening_phase``, at least 500 ps).

The behavioural model still takes a reference edge anywhere in the open
window, where the line now holds one that comes more than about 100 ps before
the own edge until ``refen``. Near lock and on the fast side, where ``FINE``
leaves the line, the two agree; a capture from the slow side is modelled
faster than the line makes it (pending ``model-enable``).

At fast devices, 1.89 V and 125 °C (``ff_hot_high``) the divider counted 15
line periods at 700 MHz with C = 4 and 16 at 775 MHz with C = 7, against 28 and
31 (``divider_rate``, schematic, ``signoff sim``, outside CI). The top toggle's clock ``o1`` stays high
for about 10 ns in lock, and the off lvt pull-down ``xn2`` emptied the
precharged node y within that phase, so ``q`` toggled a second time. The
divide-by-8 became a divide-by-4 and the prescaler never got its modulus
control. The ``divider`` bench clocks at 1.0 GHz, whose phases are shorter, and
the crossings had run fast devices at 125 °C with 1.71 V only.

Every toggle now holds y with a weak PMOS keeper gated by ``q``, which is low
whenever y must stay high, through an always-on W = 0.42 um, L = 1 um PMOS.
Three other mends were tried in the same run form. A minimum inverter of y
driving an L = 1 um keeper counted right but loaded y, and at ``ss_cold`` at
1.0 GHz p1 then fell 71 ps after the counter clock's high phase ended, against
63 ps before it without a keeper; the ``q``-gated keeper gives 31 ps after it.
The same keeper with an L = 4 um series device gave 52 ps, as its channel
charge loads y. A regular-vt ``xn2`` of W = 0.64 um without a keeper let p1
fall 51 ps before it, but at ``ff_hot_high`` it still counted 15 and 16 at 350 and
387.5 MHz, where the top bit's clock phase is about 23 ns, so leakage alone
was not cut far enough. With the ``q``-gated keeper ``divider_rate`` counts 28
and 31 at 700 and 775 MHz and 28 at 350 MHz at all five crossings, the
``divider`` bench counts 28 to 31 at tt, ss, ff and ``ss_cold``, and the
divider draws 119.5, 110.6 and 134.1 uW at tt, ss and ff (118.4, 109.2 and
132.8 uW before; ``divider``, schematic, ``signoff sim``, outside CI).
The closed loop at ``ff_hot_high`` with N = 28 then runs in band 2, the band
that the search takes there, counts 28 edges a reference period and holds lock
with 1.1 ps of drift, a static phase error of 3.3 ps, a -44.5 dBc spur, a
period pattern of 2.4 ps and a shortest ``fb`` phase of 708 ps (``make
loop-ff-hot-high``, transistors started in lock as in ``loop``, 1339 s of CPU,
outside CI). That run starts from settled free runs and does not take the loop
through a realign from a frequency error.

Detector and charge pump
------------------------

The first pump drove each steering pair from a NAND and one inverter, so the
down pair opened its dummy switch one gate delay before closing its output
switch. The sink's source node dipped by 0.1 V and took about 1 fC from V_ctrl
at every event, worth 26 ps of static phase error. Each dummy switch now opens
only after its output switch has been on for two gate delays.

The replica amplifier moved the source gate for several nanoseconds after every
step of V_ctrl, so the up current of the next event was off by up to 15 %. The
main sources now take their gate through a 0.5 us filter, which leaves the DC
matching unchanged.

A first make-before-break fix with weak gate drivers left the up switch half on
for 200 ps at ss after the down switch had opened, worth +5 fC per event. Plain
drivers with the overlap made in logic replaced them.

The first trickle sources gave 0.85 uA up and 0.34 uA down at tt. Both idle into
the dummy node, so the follower absorbed 0.5 uA, which shifted the dummy by a
few millivolts and moved the static phase error by 9 ps. Longer trickle devices
now give 0.40 and 0.41 uA at tt.

The trickle was gated by ``en`` and not ``hold``. ``hold`` is the counter's
``timeout``, which is high whenever injection is off, and that is exactly when
the frequency lock uses the trickle. The trickle is now gated by ``en`` alone.

With the line's pair matched, the offset left by the pump and detector was
+7.8 ps at tt and +12.1 ps at ff, because the down switch was turned on early by
its 1.9 um pull-up. A 1.5 um pull-up gives +3.0 ps at tt, -6.4 ps at ss and
+8.5 ps at ff.

In the ``pfdcp`` bench the line's control input first sat on the pump output,
so every event moved the line delay and the offsets drifted instead of stepping
by 5 ps. The line now runs from its own held control voltage, and a gate of the
same size loads the pump in its place. At reltol 1e-4 the V_ctrl step of each
event carried about 0.15 mV of numerical noise against 0.25 mV per 5 ps, which
made two ff mismatch samples look non-monotonic. The sweep runs at reltol 1e-5.

The ten mismatch samples of ``pfdcp`` took about 9 minutes of CPU each in CI.
The sweep now steps by 10 ps from -80 to +80 ps (17 events, 0.5 mV of V_ctrl
a step) instead of 5 ps to +85 ps (33 events); the zero crossing is
interpolated between events as before. In the CI run of commit e8a5736
(schematic) a
sample took 156 to 196 s of wall time with every core busy, and the worst
sample gave 37.8 ps (36.6 ps with the 5 ps sweep).

Supply
------

The first bias core used ``xhigh_po`` resistors, and the operating point at
125 °C converged to a nonphysical state with -880 V on the bandgap nodes. The
core now uses ``high_po`` resistors, and the ``bias`` bench measures after a
transient start-up.

With equal R1 halves the bias loop had a second equilibrium at -40 °C with both
PNPs off and VREF at 0.39 V. One half is now 3 % lower, which keeps the
amplifier driving the current up until the PNPs conduct.

At ff and 125 °C VREF fell by about 2 % because a minimum PMOS off switch on the
mirror gates leaked tens of nanoamps into the 1 uA amplifier output. The switch
is now a long ``pfet_01v8_hvt``.

A ``pfet_01v8`` of W = 0.42 um and L = 20 um stops ngspice at ss (negative Pclm
in that bin). The start-up pull-up uses L = 8 um.

The first error amplifier had an NMOS input pair with a PMOS mirror load, so its
output rode on the supply and PSRR was 27 dB at tt and 21 dB at ss. A PMOS input
pair with an NMOS load, a cascode on the second stage and a feedforward
capacitor on the divider raised it to 40 dB at tt and 32 dB at ss.

The kit's ``mult`` on ``pfet_01v8`` only scales mismatch in these models and does
not multiply the device, so a 20 um device with ``mult=100`` conducted like one.
The pass device is built from separate 1000 um instances.

With the real bias in place of a fixed reference, PSRR at 1 MHz fell from 42 dB
to 28 dB at tt. The bias mirror's small supply error swings the 163 kohm
reference resistor by 4 % of the ripple. VREF now leaves the bias through a
3.2 Mohm and 2 pF filter, bypassed by a timer switch for the first 2 to 3 us so
that start-up stays fast. The input pair also had its well on ``vdd``, and its
gate-to-body capacitance coupled 1 % of the ripple onto VREF. The pair now has
its own well tied to the tail.

The regulator sized for 1.5 mA gave 25.5 dB of PSRR at 1 MHz at ss with a
fixed 3.0 mA load. At L = 0.15 um the pass device's drain barrier lowering left
gm/gds at 2.1 with 108 mV across it (1.1 with VREF 1.5 % high), and at 1 MHz
the loop gain was set by that output conductance rather than by the output
capacitor. The same lowering made the diode of the pass mirror, which has the
whole V_SG across it, draw up to five times its share, so the nominal 1/40
mirror ran at 1/8 to 1/17. The pass device and its diode now take
L = 0.18 um. The pass device is 4 mm wide and its diode 3/40 of it, with equal
20 um fingers, and gm/gds at 3 mA is 4.2 at ss (2.0 with VREF high).

A 60 uA tail with a wider input pair raised that figure to 29.7 dB but cut the
phase margin at 3 mA to 22 degrees at tt and 19 degrees at ff, because the
unity gain moved to 76 and 111 MHz, past the poles at n1 and pg. The output
capacitor is now 900 pF, which holds the unity gain at 3 mA to 36 MHz at tt
and 51 MHz at ff. At 0.3 mA the second-stage current, and with it the pg pole,
falls by ten. A 4 mm pass device at L = 0.15 um with its diode still at 1/40
left 20 degrees there at ss. The 3/40 diode carries three times as much and
brings it to 48 degrees. The tail is 90 uA, the input pair is W = 64 um at
L = 0.7 um, and the integrator is 2.45 pF with 15 kohm, so the zero sits near
4.4 MHz and the n1 pole above 100 MHz.

The second stage follows the load. With the running line the regulator draws
108 to 175 uA, against 45 to 109 uA before, and at a fixed 3.0 mA it draws 0.41
to 0.66 mA. A 1/20 diode would save about 160 uA at ff and 3 mA, but leaves a
41 degree margin there.

The fixed-load runs take the loop gain from the closed loop. An ac current into
VREF moves VREF and fb alike at the pair, so fb/VREF = T/(1 + T). A copy of the
cell broken at the gate of ``xin_fb`` agreed within 1.3 degrees and 0.4 dB at
ss, tt and ff, outside CI.

A load step from 0.3 to 3.0 mA in 10 ns, on the regulator and bias alone
outside CI, pulls VREG down by 26, 34 and 20 mV at tt, ss and ff (58, 78 and
40 mV before the resizing), and VREG settles within 2 mV of its new level in
65, 95 and 45 ns, passing it by less than 2 mV.

At the crossings, in a small-signal deck of the regulator and bias alone
outside CI, the smallest PSRR is 30.8 dB at 3.0 mA at ``ff_hot``, and the
smallest phase margin is 39.8 degrees at 0.3 mA at ``ss_low_rc``, where the
low corner of the integrator's resistor and capacitor raises the zero.

In the first fixed-load bench the control loop lost its counter and the
start-up run lost VDD's level after the first ``op``, because every analysis
opens a new plot and vectors of the ripple run are no longer in scope. Both
are now held in control variables.

The resized regulator first stayed on a side branch (``h_ldo``, commit
40a7d17), because with it the ``step`` bench at ss on the landed line read K_T
388.7 ps/V from free-run levels 13.7 mV apart, started 23.6 ps from lock, and
counted 3 corrections of the wrong sign with the landed counter and with the
counter of 11 um replica resistors, where the first regulator counted 0 with
either (``signoff sim`` of commit 7f2c845 with and without the branch's
regulator, outside CI, and the CI run of commit a5e0ac3). The start at ss rests
on the line's slow state, so the resized regulator comes back with the scaled
line.

The plan takes the regulator's load from 0.3 mA to the line's largest current
over corners, bands and N, which the ``line`` bench prints at the lock points
of N = 28 and 31. The scaled line draws 0.88 to 1.27 mA there, so the bench
adds a fixed 1.3 mA load between the 3.0 mA the regulator is sized for and
0.3 mA, with its own 30 dB row. With the landed line in the ripple run, the
PSRR at 1.3 mA is 42.7, 36.5 and 41.5 dB at tt, ss and ff, with 58.4, 60.2 and
60.1 degrees of phase margin and a loop gain at 1 MHz of 35.4, 30.6 and
37.9 dB (``ldo``, schematic, ``signoff sim``, outside CI). At 0.3 mA the loop
gain at 1 MHz is 24.1, 19.8 and 27.3 dB, below the plan's 30 dB, while the PSRR
there is 43.3, 38.1 and 42.1 dB: the second stage's current, and with it the gain
of the pass device, falls with the load.

The once-a-period ramp of the line period was traced with a zero-volt probe on
the supply of each group of the scaled line, in a top-level deck at N = 31 with
the pump held, the line preset 0.5 % fast and a realign released at 50 ns. The
charge drawn from VREG from 1 ns before to 4 ns after ``sel`` rises, above each
group's own mean, was 200.5 fC for the detector pair, 171 fC for the window
latch, 49.7 fC for the reference copy and 37.4 fC for the mux and its select
gates at tt (213, 173, 51.5 and 31.5 fC at ss), while the stages, the bias and
the plate drew 36.6 pC a reference period with no pattern. The line alone moves
1.70, 1.79 and 1.42 ps per mV of VREG at tt, ss and ff (band 5 at 0.825 V).
Everything above comes from ``signoff sim`` runs outside CI on a side branch.

A passive branch was tried and set aside. The window latch (``xrefn``,
``xopenn``, ``xclosen``, ``xselb``, ``xselm``), the reference copy (``xmpri`` to
``xmnsw``) and both detector replicas, with the tied-high input of each replica
mux, were moved to an internal node ``vbranch`` fed from ``vreg`` through a
``res_high_po_5p73`` of l = 5 um (about 360 ohm) and held by ten 20 pF
``cap_mim_m3_1`` (200 pF, about 70 ns). The ring, ``xfbn``, the mux with its
select gates and the ``fb`` and ``tap`` drivers stayed on ``vreg``, and the
line's ports did not change. VREG's span by position fell from 0.58 to
0.088 mV at tt and from 0.38 to 0.11 mV at ss, and the branch sat 3.7 to 4.8 mV
below VREG on average and at most 6.3 mV below at tt, ss and ff. The window
bench met its rows with the branch forced 10 mV above and below VREG at tt and
ff. The period by position still moved 1.05 ps at tt, mostly a 0.45 ps step
where ``clk_div`` rises, and 0.85 ps over positions 1 to 28 at ss, of which VREG
explains about 0.2 ps. The branch costs about 100 000 um2 of MIM and a bench of
its own of about 6 minutes a corner, and it removes neither the step nor the ss
slope, so it is not kept. The step at position 15 is a load change on ``tap``
or ``s4`` from the prescaler's change of modulus, and needs the ``tap`` driver
buffered from ``s4``. An active branch with its own error amplifier on VREF
needs a supply pin on the line.

Output path
-----------

The output buffer's last stage at a 2:1 PMOS-to-NMOS ratio shortened the high
phase by 20 ps, because its pull-up into 150 fF was slower than its pull-down. A
2.6:1 last stage brought the output duty within about 10 ps of its input at tt
and ff.

The first reference Schmitt trigger had 0.43 V of hysteresis, so a crystal sine
below about 0.6 V peak to peak would not toggle it. Feedback devices of 0.6 um
length cut the hysteresis to 0.14 to 0.21 V.

A fixed band and V_ctrl in the ``outswitch`` bench did not run the line at
775 MHz at every corner, so the switchover would have been shown at the wrong
frequency. The bench now brackets 775 MHz by band and V_ctrl.

Closed loop
-----------

The whole transistor deck found no operating point in ten minutes. The free ring
settles at its metastable midpoint in DC, so every divider clock sat at mid-rail
and the TSPC flops had no defined state. The loop decks now hold the mux output
at 0 V for the operating point, which puts every clock at a rail, and the
operating point takes about 4 s.

The first closed-loop run at tt raised realign from time zero, so the counter
was never reset (see the divider notes). The first window opened about 9 ns
before the reference edge and timed out after a long DN pulse that pulled
V_ctrl from 0.97 V to 0.84 V, and later windows missed the reference, which
took V_ctrl to the rail. Realign now rises at 0.5 ns, after the operating point.

The control-voltage fit of that run found the whole deck 4 % slower than the
line alone at the same V_ctrl, so the target lay outside the first three fit
levels. The fit now moves its levels onto the target in up to three rounds.

The same run measured K_T = 467 ps/V at the lock point, which with the first
0.59 pF loop capacitor gave g of about 0.75, outside the plan's window of 0.2
to 0.6. The capacitor is now 2.1 pF, for g of about 0.25 at tt.

The prescaler's precharge nodes float while its clock is high, and with the
reset in place the ``refloss`` operating point at ss failed every stepping
method. The loop and ``refloss`` decks give those two nodes start values beside
the line's mux node, and the loop decks add 100 Gohm from every node to ground.

In the whole deck at tt the counter's timeout chain, whose resistors are
``xhigh_po``, settled in the operating point at about 1 MV, and the supply then
read 3.6 mA flowing back into ``vdd``, so the power figure came out negative.
Replacing the resistors with ``high_po`` of the same value stopped the operating
point from converging at all. The loop decks instead start the chain's nodes at
their idle levels, which gives a physical start (0.52 mA from ``vdd``) and a
power of 1.31 mW at tt. The ``divider`` and ``refloss`` decks now start the
chain the same way, and their figures did not move (``divider`` power 132.9 uW
at ff, ``refloss`` at ss 89.6 ps and 18.8 ns, from ``signoff sim`` at those
corners).

After the loop capacitor grew to 2.1 pF, the ``refloss`` bench at ss showed a
91 ps ``fb`` phase and an 18.8 ns gap between ``fb`` edges, where the same bench
had met its rows with the 0.59 pF capacitor. The cause is not found and the
rows stand in the pending list.

The ``step`` bench at ff ran into its 45-minute limit. Its row waits for the
fitted model and is pending, but the run must be shortened before that row can
be judged.

In a whole sign-off run the ``loop`` bench at tt then ran past its own 45-minute
limit, and a ``signoff sim`` of it alone did the same. On this machine the whole
deck costs 2 to 3 s of CPU per simulated nanosecond with every core busy, about
three times what the first runs had seen, and at 10 ps steps that puts the
closed loop alone near 45 minutes. Three cuts were measured on the 200 ns fit
deck at tt (the ``fit1`` deck of that run, rerun with each change):

* reltol 1e-3 in place of 1e-4 takes 8 % fewer Newton iterations and moves the
  frequency by under 0.01 %;
* the KLU solver cuts factor and solve time, about 10 % of the whole;
* saving only the measured nodes changes the CPU time by less than the spread
  between runs, but keeps each run under 2 GB.

A 20 ps step limit halves the iteration count and lowers the frequency by
0.27 % at every level alike. The closed loop at ff then showed a cycle-to-cycle
error of 7 ps peak to peak, against 0.5 ps at 10 ps steps, so the pump's charge
per event depends on where the steps fall. The step limit stays at 10 ps.

The fit now spans five levels in one deck, one below the line's estimate and
three above, because the whole deck ran 4 to 7 % slower than the line alone at
every corner. One deck brackets the target at tt, ss and ff, where the
three-level rounds needed two. The ``step`` bench leads its step by four
reference cycles in place of six. The benches' limits are 80 minutes for
``loop`` and 100 for ``step``, and both stay above the 30 minutes a corner
that the specification allows before the two-run form takes over.

The locked error at tt settles with a tail of about 1 ps per cycle that lasts
past the 14 settling cycles (20 ps runs: -25 ps at cycle 5, -12 ps at cycle 24).
V_ctrl falls by 3.7 mV over the same cycles, which at K_T = 446 ps/V is the line
speeding up by about 1.6 ps a period, the size of the drift of the floating band
plates (see Block swaps). The pump's bias filter is not the cause: with a 50 ns
filter in place of 0.5 us the 20 ps runs differed from the original by at most
3.4 ps in any cycle at tt and 8.9 ps at ss, where the swing is 340 ps peak to
peak, and the tail and the swing stayed.

Shorting the bottom plates of an off bit to the stage output through a
transmission gate removed the drift (the plate then stays above -0.04 V), but
the gates' channel and junction capacitance slowed the line by 31 % at band 5,
which would cost the range rows their margin at ss. The change was taken out,
and the plates stay on the pending list.

The model's V_ctrl range was a default of 0.2 to 1.6 V, so at ss a relock
could lock at 1.263 V, beyond anything a bench had measured. The fit now runs
the trickle bench's compliance sweep at its own corner, cut before its pulse
run, with the same 90 % procedure, and the model's pump and trickle fall to
zero 45 mV beyond their ends. Every model case prints V_ctrl at the hand-over
from ``FINE`` and at lock and fails outside the range where both sources work.
The sweep runs with ``ngbehavior=hsa``, as signoff runs the bench, because
without it the down current at 0.82 V reads 40.07 uA in place of 39.55 uA. With
it every DC point ends in gmin stepping, so the sweep costs about 80 s of CPU a
fit.

``step`` now puts the step at the second closed window, starts the model from
the transistors' error in the window before it, and compares the 8 windows
from the step and the 8 from its return within the same 20 windows, leaving out
the step's and the return's own windows. At tt the model's error was 31.9 %,
because the first closed window (-0.80 ps) is not yet a settled state: the next
window reads -8.78 ps where g predicts about -3.8 ps, and the transistors'
static error is -9.05 ps against the fitted 0.89 ps (``step``, ``signoff sim``,
outside CI). Each free-run reading now spans 14 target periods with a 17 ns
floor, so a deck slower than its target keeps all 13 rises at every N. ``loop``
prints the line period and VREG's mean by position after the injected edge.
At tt VREG dips 0.43 mV in the first two periods and recovers by period 15, an
excursion of 0.569 mV, while the period runs from +14.67 ps in the first period
to -0.95 ps (``loop``, ``signoff sim``, outside CI).

The reference spur at tt came close to the -35 dBc row. Settling runs of the
whole deck from a realign 1.5 % fast, read over their last 4 reference
periods, gave -34.74 dBc at 1.8 V with 5 ps steps and -34.64 dBc at 1.71 V
with 10 ps steps, while ``loop`` at tt runs at reltol 1e-3 and had shown
-35.9 dBc. ``crossings/loop_tt.toml`` now runs ``loop`` at tt at reltol 1e-4
with 5 ps steps, at 1.8 V (``tt_fine``) and at 1.71 V (``tt_low``), with the
spur and lock rows. Before the change below it gave -36.05 and -35.22 dBc,
so its ten recorded cycles met the row by 1.05 and 0.22 dB (schematic,
``signoff sim`` of commit 5a5348f, outside CI). At 1.8 V the static error
still moved by 0.04 to 0.05 ps a cycle at the end of that record.

The spur is set by the first output period after the injected edge, which
was 14.82 ps (1.8 V) and 17.30 ps (1.71 V) longer than the mean period. Two
offsets add up in it. They were read from the loop's waves and from a copy of
the ``pfdcp`` deck with the line at band 5 and its tt lock level and with the
mux, select gate and stage nodes saved (schematic, scratch deck, outside CI):

* The loop locks with the ring's own edge 9.09 ps (1.8 V) and 12.79 ps
  (1.71 V) ahead of the reference at ``ref_vreg``. In lock ``dn`` is 5.6 to
  6.1 ps wider than ``up`` while the net charge is near zero, so the pump's
  up side gives about 2 % more charge than its down side over the 310 ps
  reset overlap. The detector replicas are not the cause. The reference's
  path through its select gate and the mux is 2.8 to 3.3 ps faster than the
  ring's at tt (6.1 ps at ss), and the replica pair differs by the same amount
  within 0.5 ps.
* The ring's round after the injected edge was 6.5 to 6.9 ps longer than the
  others at tt near lock, almost all of it (5.4 to 7.7 ps) in the ``fb`` fall
  from the last stage. In that round ``sel`` is still high, so the lower
  device of each gate that has ``fb`` on its upper input conducts. The ``fb``
  gate then carries its whole channel charge and a switching output, where in
  other rounds its source floats. The detector's ``fb`` select gate and the
  window's close gate had ``fb`` on the upper input.

The select gates of both detector replicas were made to take their edge on
the lower input and ``sel`` on the upper one, and the ``fb`` replica to enter
its mux copy on the input that ``fb`` takes in the mux. The scratch deck then gave a round
4.0 to 4.2 ps longer after the injected edge and moved the lock by 0.2 ps.
The mux is symmetric, so the input order alone changed nothing there. The
free ring runs about 0.3 % slower, because ``fb`` now carries the whole gate of
the replica's lower device in every round.

.. list-table:: ``loop`` at tt, reltol 1e-4 and 5 ps steps, before and after
   :header-rows: 1

   * - Figure
     - 1.8 V
     - 1.71 V
   * - spur, dBc
     - -36.05, -38.59
     - -35.22, -37.19
   * - first period after the injected edge, ps
     - +14.82, +10.63
     - +17.30, +13.60
   * - own edge against ``ref_vreg``, ps
     - -9.09, -9.73
     - -12.79, -13.38
   * - period pattern, ps
     - 13.16, 11.14
     - 15.49, 14.91
   * - drift over the record, ps
     - 0.43, 0.42
     - 0.23, 0.26
   * - line bench against deck, %
     - -1.157, -1.161
     - -1.062, -1.064

The figures are from ``crossings/loop_tt.toml`` (schematic, ``signoff sim`` of
commits 5a5348f and 339aaf7, outside CI), and the runs took 2417 to 2676 s of
CPU each. The step falls by 3.7 to 4.2 ps and the spur improves by 2.0 and
2.5 dB. About 4 ps of the longer round remains from the window's close gate,
which still has ``fb`` on its upper input, and the lock offset of 9.7 and
13.4 ps remains from the pump's up and down mismatch in the reset overlap.
Neither is changed here.

With the change, ``loop`` at its usual tolerance and step gave a spur of
-38.63 dBc at tt and -42.55 dBc at ss, a period pattern of 11.22 and 5.53 ps,
a static error of -10.02 and +6.23 ps and a drift of 1.18 and 4.27 ps (schematic,
``signoff sim`` of commit 339aaf7, outside CI), against -35.9 and -43.2 dBc,
12.55 and 8.62 ps, 9.05 and 6.63 ps and 0.28 and 6.06 ps in the clean-clone CI
run of the landing. At ss the first period after the injected edge is 5.47 ps
shorter than the mean, because the lock offset there has the other sign, and
the recorded errors still settle (from 4.47 to 7.58 ps over the record). The
``window`` release margin moved from 124.4, 108.8 and 114.0 ps to 120.5,
101.8 and 114.4 ps at tt, ss and ff, since the ``fb`` fall after the injected
edge now comes earlier. In ``pfdcp`` the worst of the ten mismatch samples (sample 8)
moved from 50.67 to 50.36 ps at tt and from 75.95 to 74.77 ps at ss, and was
37.90 ps at ff, where the six samples run before the change moved by at most
2.5 ps (``pfdcp``, ``signoff sim`` of commits 5a5348f and 339aaf7, outside CI).

That change is set aside. In the clean-clone CI run of commit 8f81637, which
held it, the fitted model at ss no longer relocked from 4 % fast at N = 31
within its run (``relock_n31_fast_low`` ended in ``ACQUIRE`` after a second
search), so ``cold_start`` and ``relock`` printed no figure at ss and the job
ended in SIGNOFF FAIL. The ``model`` bench at ss on the same tree with the
replicas as before relocked in 33.4 us and started cold in 36.5 us, while the
same bench without the counter's new y keepers still failed, so the replicas
alone moved the case (``signoff sim``, outside CI). The replicas are back as
they were. A mend of the tt spur must keep the fitted detector's offset at ss,
where the relock has little time to spare.

Block swaps
-----------

The loop was first closed on behavioural blocks and then run with one block at a
time on transistors (the block swaps manual). With the line on transistors the
behavioural divider counted ``fb`` edges twice and opened the window 7 ns
early, because Icarus cannot undo a rejected analog step and a rejected step of
up to 5.6 ps beat the divider model's 5 ps input filter. The swap deck holds
the time step to 4 ps while the line is on transistors.

With the detector on transistors, UP stayed high for 37 ns and V_ctrl ran to
1.68 V. The behavioural counter cleared ``sel`` 25 ps after ``fb`` and ``ref``
were both high, so the later detector input was a 24 ps runt that the kit
flip-flops never clocked on. The swap deck passes ``sel`` through four kit
inverters, as a stand-in for the transistor counter's ``sel`` path.

With the pump and loop capacitor on transistors the loop did not lock in 40
windows and held a static error of 50 to 69 ps. That run starts without an
operating point, and the pump's 0.5 us bias filter was still settling, with its
dummy node about 60 mV below V_ctrl. This stays open in the swap record. The
transistor loop runs start from an operating point, where the filter is
settled.

The line swap showed that the off band capacitors have floating bottom plates.
They swing to -0.3 V and charge over microseconds, which shortens the period by
about 2 ps in the first 600 ns at band 5. This stays open and is listed as
pending.

Measurement
-----------

The first spur measurement fitted one straight line to the output edge times. A
pattern that repeats every reference period tilts that line, and with two
reference periods of a 2 ps modulation the first sideband read 1.4 dB low. The
slope is now fitted for each edge position within the reference period and
pooled.

The model's timeout was a fixed 2.5 line periods. It is now fitted at each
corner from a divider deck in the model's fit, and on the first counter the
fit read 1.32 ns from the ``sel`` rise, the early pulse above, where the
corrected counter gives 4.75 ns at tt and 6.44 ns at ss (schematic, fit deck
run alone, outside CI). The deck first clocked the counter from a line
stand-in that ran free. Its next ``fb`` fall clocked the window flop again one
line period after the window opened, which closed the window before any
timeout, on both counters. The deck now runs the real line at the loop band's
lock point, which the mux holds while the window waits, as in the loop. At ss
its operating point did not converge until the prescaler was held at a rail
and every node was given 100 Gohm to ground, as in the loop decks.

Control logic
-------------

The first ``FINE`` took one reading every 64 reference cycles and trimmed on
every reading that was not 65. Around the ideal loop of the sequencer bench
it ended by time-out in three of its five cold starts. Two consecutive readings of 65 need
the line within 64.5 to 65.5 counts, because their sum is the count over 128
reference cycles, and a pulse on each reading of 64 or 66, which the gate's own
quantisation gives at random near that range, pushed the line out again. The
reading is now made at every toggle of the gate bit over the last 64 reference
cycles, a reading one count off is trimmed only when the previous one agrees,
and the search ends on whichever of its two last bands lies nearer 65. A sweep
of 160 cold starts in the same loop, run once outside the bench with bands
2.1 % apart, the line from 7 % slow to 6.7 % fast and trickle steps from 0.11 to
0.38 count a cycle, locked 158 times, 156 of them without a return to
``SEARCH``. The two misses were at the smallest step.

The sequencer first assigned each output twice in a cycle, once to clear it on
leaving a state and once to set it on entering the next. Synthesis keeps the
last assignment, but Icarus applies both, and ``inj_en`` showed a zero-width
low pulse on the entry to ``LOCKED`` that the testbench took as a falling
edge. ``d_cosim`` would have passed it to the model. The sequencer now computes
every next value in one combinational block and registers each output once.

A stand-in loop written in Verilog and run in a second ``d_cosim`` instance
stopped ngspice with "This VVP simulation has already run and can not be
reused": one process can host one Icarus simulation. The control subcircuit
takes that instance, so the model closed around it must not use Icarus.

In the first closed deck the sequencer left ``REGULATE`` on the first edge of
``clk_div`` and searched from band 0. ``rst_n`` was low from time zero, so the
asynchronous reset saw no falling edge, and no ``clk_div`` came before the
regulator was up, so every flop stayed unknown until the first clock. The
``d_cosim`` wrapper now passes ``rst_n`` through a 5 ps delay, which starts it
from x and gives the edge. Silicon resets on the level.

Around the model, a search whose last trial was rejected at 66 counts ended in
``FAILED``. The band choice compared the kept band with the rejection made one
step earlier (75 counts), because the rejection of the same cycle was not yet
in its register. The last reading is now passed to the choice directly, and the
sequencer bench has a case with bands 15 % apart that ends on 66.

Around the fitted model, 13 of the logic bench's 18 cases failed. Six cold
starts stopped in ``REGULATE`` about 4.4 us into the run, where ngspice gave up
with a time step too small on the model's ``clk_out`` branch, and the cases
timed from lock aborted 0.1 to 0.2 us after the output moved to the line. The
model's counters carry a charge offset of 1e6 cycles that keeps them out of the
step control, and that offset rounds a count to about 2e-10 cycles. The output
ramps turned the rounding into about 8e-9 V on voltage-source outputs, and so
into branch-current noise above abstol at the start of every edge into the
20 fF load. The model now drives ``clk_out``, ``clk_div`` and ``phase_ok`` as
conductances through 100 ohm, with the same ports, and the iteration count is
unchanged (548k against 552k on one cold start).

The case with the reference stuck high after lock then aborted exactly 1 us
after lock. The deck forced the reference high by a ramp on a timer while it
was low, which made an edge that was no source breakpoint, and the model
differentiates ``ref_in`` to place its steps. An event timed from lock now sets
a latch only inside a window of a pulse source in which the reference keeps
its level, so the model sees the sources' own edges. Such an event takes effect
up to one reference period after its nominal time, and sequences that would
need a new edge (high straight to low, a second jump) are refused.

With the model running, half of all cold starts declared the reference lost in
``REGULATE`` and moved the output to the line for about 2.2 us. The reference
monitor counted the first two comparisons after reset as quiet while the
synchroniser still held its reset value. It now leaves the first three
comparisons out, so a reference missing from power-up is declared lost six
``clk_div`` cycles after the reset release instead of three. The sequencer bench
has a case for it (no loss while the reference runs), which fails on the old
monitor. All 18 cases around the model pass (``signoff sim ... logic``,
outside CI, about 5.5 minutes of CPU).

A reference that stops low in ``LOCKED`` costs V_ctrl about 60 mV a cycle at
tt in the model, because each window then times out and DN runs from the
ring's own edge to the timeout, about two line periods. V_ctrl falls by about
0.43 V in the seven cycles before ``HOLD`` (0.704 to 0.275 V), the line comes
back about 14 % slow, and the relock goes through ``SEARCH``: 25.9 and 28.4 us
from the 4 % cases at N = 31, within the 40 us of the relock row. A reference
that stops high relocks from 4 % in 14.4 to 20.8 us (both outside CI, model
fitted at tt).

The scaled line's bands are 1.16 apart at the preset level, so a target
between two bands reads counts up to 8 % from 64 in both, outside the first
search window of 61 to 67. The fitted model's relock from 4 % fast at ss and
from 4 % slow at ff ended in ``FAILED`` after ``SEARCH`` (``model``, first CI
run of the landing). The search now accepts counts of 59 to 71, with
``END_REACH`` of 8. ``FINE`` starts at 8 quarter cycles a count, divides by the
counts moved plus two, halves its step on a reversal and runs a 680-cycle timer
(27.2 us). A full step after a reversal had swung the line between 64.57 and
65.42 for 64 us at g = 0.178 in a cycle-level study of the sequencer in Icarus.
The line bench reads every band at VCM and at the main pump's stop levels and
prints each band's reach from VCM. Every band reached +11.8 % and -8.5 % at
every corner, the narrowest being band 7 at ss with +12.0 %, so the window is
kept (``line``, schematic, ``signoff sim``, outside CI). Band 7 reaches only
15.3, 12.0 and 16.2 % up at tt, ss and ff, less than the 17.9 % that
``END_REACH`` implies, so a band 7 reading of 56 to 58 ends in ``FAILED``; no
target from 700 to 775 MHz reads there.

A reading taken right after a band change in ``SEARCH`` could be off by more
than one count. In the sequencer bench a line at 56.05 read 55 and one at
71.95 read 73, and both searches ended in ``FAILED``. The gate toggle that
starts the first counted half was synchronised on the old band's ``clk_div``
while the half was counted on the new band's clock, which biased the reading
by about 2.5(1 - T_old/T_new) counts, -0.4 for one band step and -0.9 for the
step of bit 2. ``SEARCH`` now waits a whole half after each change before its
reading starts, and every one of 132 readings in the sequencer bench lay
within one count of the line. A search takes about 10.4 us, 2.5 us longer than
before. Each sequencer case restarts ``clk_div`` in phase with the reference,
because the edge cases had passed only by chance of phase, and the failed
search case is allowed 19 us in place of 15 (``logic``, Icarus and model,
``signoff sim``, outside CI).

The band that the search takes is now decided by the sequencer itself. A band
runner drives the RTL's ``SEARCH`` in Icarus with the band frequencies that the
line deck measures at VCM, once as measured and once at one count and 1 %
either side, through the ``line`` bench's post script, which prints the band
rows. The fit runs the same search on its fitted frequencies at the pump
deck's VCM, and the loop decks run the band it takes: 5, 7 and 3 at tt, ss and
ff, with 5 and 6 at tt and 3 and 4 at ff within a count or 1 % (``model``,
``signoff sim``, outside CI). The relock cases of the model still choose their
drift band from the lock point nearest the middle level.

With the search's second reading of a relock, the relock from 4 % fast at
N = 31 at ss went ``SEARCH``, ``FINE``, ``ACQUIRE``, ``LOCKED``, ``HOLD``,
``FINE``, ``SEARCH``, ``FINE``, ``ACQUIRE`` and ended its case in ``ACQUIRE``,
with the pump that follows the line (``model``, fitted model and logic,
``signoff sim``, outside CI). The cause is the pumping down of V_ctrl before
``HOLD`` described above, which sends every relock back to ``SEARCH``, now that
a search takes 10.4 us. Holding the pump from the first missed reference edge,
before the loss is declared, would keep the held level; it is not built yet.

Loop gain
---------

The loop gain is g = N K_T I_cp / C_loop. K_T is the slope of the line period
against V_ctrl at the lock point of a band, taken from a three-point fit of the
``line`` bench's periods around that point. I_cp and C_loop are the built
values from the ``trickle`` bench at the same corner: I_cp is the mean of the up
and down currents at V_ctrl = 0.8 V, and C_loop is the capacitance of the loop
capacitor, the pump's output and the line's V-to-I gate together. A band is
listed where its tuning range contains N x 25 MHz.

With the first 2.14 pF loop capacitor g ranged from 0.18 (ss, band 7, N = 28)
to 0.44 (ff, band 0, N = 28), so ss was outside the 0.2 to 0.6 window at every
band that reaches lock. A pump current taken as a fixed fraction of the line's
starving current was worked out from the same runs and a DC sweep of a replica
of the line's bias branch. The line's current is mostly its minimum current
(45 uA of 66 uA at 0.8 V, tt), and the stages are partly limited by their
switching devices, so such a pump current does not cancel K_T. Over the ss
and ff lock points it would have spread g by a factor of 3.6, against 2.4 with
the bias current. The pump therefore keeps its 40 uA from the bias, and the loop
capacitor was cut to 1.67 pF (1.72 pF with the gates), which centres the range
on the window.

.. list-table:: g at the lock points, schematic (``line`` and ``trickle``)
   :header-rows: 1

   * - Corner
     - I_cp (uA)
     - C_loop (pF)
     - N
     - Band
     - V_ctrl (V)
     - K_T (ps/V)
     - g
   * - tt
     - 39.5
     - 1.72
     - 28
     - 3, 4, 5
     - 1.03, 0.84, 0.66
     - 533, 630, 594
     - 0.34, 0.41, 0.38
   * - tt
     - 39.5
     - 1.72
     - 31
     - 4, 5, 6
     - 1.11, 0.89, 0.67
     - 408, 519, 527
     - 0.29, 0.37, 0.38
   * - ss
     - 33.8
     - 1.94
     - 28
     - 6, 7
     - 0.93, 0.59
     - 489, 456
     - 0.24, 0.22
   * - ss
     - 33.8
     - 1.94
     - 31
     - 7
     - 0.87
     - 425
     - 0.23
   * - ff
     - 45.7
     - 1.51
     - 28
     - 0, 1
     - 0.71, 0.59
     - 641, 430
     - 0.54, 0.36
   * - ff
     - 45.7
     - 1.51
     - 31
     - 0, 1, 2, 3
     - 0.94, 0.82, 0.70, 0.52
     - 529, 573, 553, 254
     - 0.49, 0.54, 0.52, 0.24

Over tt, ss and ff g lies between 0.22 and 0.54, about 10 % inside each end of
the window. The low end comes from lock points near the bottom of the control
range, where the minimum current sets the delay and K_T falls (ff, band 3).

The fitted model later gave g = 0.178 at ss in band 7 at N = 31, below the
window, because the pump's fixed bias current falls to 34 uA at ss while K_T
is lowest there. A pump that follows only the variable part of the line's
current was built and measured on the schematic (``signoff sim``, outside CI,
not kept). Its
unit sink took an eighth of a quarter-size copy of ``xmvi`` over four times
``xrvi`` at the same V_ctrl, plus a 7 uA floor from the bias, and the sinks took
that reference through a copy of the sources' 0.5 us filter. Without the
filter the down current followed V_ctrl 0.5 us ahead of the up current and the
locked error crept. The model fitted I_cp as a quadratic in V_ctrl at every
lock point (within 2.6 %). g then spanned 0.282 to 0.416 at tt, 0.214 to 0.242
at ss and 0.412 to 0.560 at ff, so the g rows were met, and the ``loop`` figures
stayed within their rows at tt and ff (lock drift 2.46 and 0.58 ps, spur -41.7
and -39.7 dBc). The ``step`` bench at ss then counted one correction of the
wrong sign. Its window lay 11 ps below the error before the step while the
loop, moved by the slow state at ss, was still about 36 ps from its static
point, so the correction was toward that point but against the pre-step
error. The correction-sign row is met with the bias current, so the pump keeps
it until the slow state at ss is removed. The same pump gave 21.8 % model
agreement at tt against 16.5 %, because the transistors' largest error fell
with the lower g at tt.

Capacitors of about 10 and 20 fF on the plate hold nodes (in place of the
35 fF tried before) gave a line drift over 1 us at ss of 0.214 and 0.031 ps
(``line``, schematic, ``signoff sim``, outside CI). With either, the free runs of the
``step`` deck at ss gave a K_T of 210 to 213 ps/V against 332 to 336 ps/V
fitted, the forced windows ended about 300 ps from the prediction, and the
start correction exceeded its 20 mV guard. The plates' level then settles
through the plate divider over about 100 ns, longer than the free run's
reading, so the start in lock needs a settled line before the hold
capacitors can be used.

The pump reference was built a second time from a quarter-size copy of the
line's V-to-I, with the floor from a plain NMOS on VCM in place of the bias
current, since the bias current moves 38 % over the corners and the NMOS near
its zero temperature coefficient less than 4 %. Each pump unit then carries an
eighth of the line's V-to-I current plus about 7 uA, and the fit takes I_cp
at every lock point. g came to 0.298 to 0.405, 0.234 to 0.265 and 0.367 to
0.500 at tt, ss and ff, and the model's cold starts and relocks at tt and ff
held (fitted model, ``signoff sim``, outside CI). At ss the free runs of
``loop`` and ``step`` read K_T at 115 ps/V against 330 fitted, from two levels
5 mV apart whose periods differ by 0.6 ps, and the start correction broke its
20 mV guard, so neither bench measured a row there. The floor also follows
VCM steeply (1.5 % of VCM moves I_cp by up to 10 %). The work stays on branch
``h_pump`` (commit c751f88) and ``g_min`` stays pending.

On the scaled line the fixed pump current gave g = 0.171 at ss in band 7
(``model``, first CI run of the landing), because the bias current is VREF
over a poly resistor and falls to 33.6 uA at ss, where K_T is least favourable.
The pump reference was built a third time, now that the scaled line has no slow
plate state. The unit current is a copy of the line's V-to-I (an lvt NMOS of
0.5/1 um on ``vctrl`` with 150 kohm) plus a floor from a plain NMOS of 8.9/4 um
on ``vcm`` near its zero temperature coefficient, summed in an lvt PMOS diode
and mirrored at one half into the unit diode, so that I_cp is about 0.05 of
the line's V-to-I current plus 38 uA. The sinks take the unit through a copy
of the sources' filter, and the amplifier tails take the unit current so that
the matching pair stays balanced as I_cp follows ``vctrl``. The fit measures
the pump at every lock point and takes I_cp there. The fitted model gave g of
0.401 to 0.440 at tt, 0.220 to 0.304 at ss and 0.525 to 0.551 at ff (``model``,
fitted model, ``signoff sim``, outside CI). The line bench's six-level tuning
tables put K_T lower near the ends of the control range than the fit's
quadratic, and give g near 0.204 at ss and 0.595 at ff, so the margin is small.
K_T follows temperature more than process (543 to 642 ps/V at ss and -40 C,
297 to 521 ps/V at ss and 125 C, in a tuning deck outside the project), so a
floor from a delta-VBE current would track it better than any MOS device tried.
The floor also follows ``vcm`` steeply: 25 mV on ``vcm`` raised I_cp from 43.7 to
51.0 uA at tt. The wider up switches that give the pump its headroom raised the
nominal static phase error at tt from 7.1 to 16.6 ps (``pfdcp``, nominal deck
alone, outside CI). With the switches back at 0.5 um a unit it was 1.1, 7.9 and
4.7 ps at tt, ss and ff, but the fit's pump deck then found no operating point
at tt and ss. In a clean-clone CI run of the landing with this pump, stopped
after 44 minutes, ``loop`` at tt settled 24.3 ps from lock with a -31.4 dBc
spur and a period pattern of 29.4 ps, ``loop`` at ss drifted 5.46 ps over its
recorded cycles with a -43.0 dBc spur, and at ff the whole deck's operating
point failed gmin and source stepping and its pseudo-transient start had not
ended after 30 minutes. The pump therefore keeps its fixed bias current, and
``g_min`` stays pending. The fit keeps taking I_cp at every lock point, which
holds for either pump. To rebuild the tracking pump, the unit reference above
replaces the bias input (``xnbias`` then only terminates the 10 uA), the
sources are 32/2 um a unit, the up switches 1.5 um a unit and both output
switches have one finger a unit, the amplifier tails are lvt 40/1 um fed by one
unit current, the diode loads 16/2 um and the trickle source 1.28/4 um.

Frequency-lock trickle
----------------------

The ``trickle`` bench holds the main pump as ``FINE`` does (``hold`` high,
``en`` high, no detector events) and pulses ``fll_up`` four times and then
``fll_dn`` four times, each for one ``clk_div`` period (40 ns), through 1 kohm
with 100 ps edges. V_ctrl is loaded by the loop capacitor and a copy of the
line's V-to-I input. The step per pulse is compared with I_cp/100 x 40 ns /
C_loop, where I_cp and C_loop are measured in the same run on a second pump
whose output is forced. The ratio was 1.02 up and 1.02 down at tt, 0.82 and
0.94 at ss, and 1.17 and 1.14 at ff, so the trickle passes the hold and follows
I_cp/100 within the spread of its long, narrow mirror devices.

A sweep of the forced pump's output from ground to the supply in the
``trickle`` deck, with each main switch and each trickle switch on in turn,
found where each source stops, taken as the level where its current, as a
ratio to the other sign's main current at the same level, falls to 90 % of that
ratio at 0.825 V. The main pump stops at 0.136 and 1.452 V at tt, 0.171 and
1.311 V at ss, and 0.117 and 1.558 V at ff, and the trickle at 0.123 and
1.536 V, 0.149 and 1.457 V, and 0.110 and 1.632 V (``trickle``, schematic,
``signoff sim``, outside CI, on a branch that is not merged). Up and down
agree within 1 % only from 0.200 to 1.188 V at tt, 0.238 to 0.903 V at ss and
0.184 to 1.340 V at ff, because the up source and its lvt switch lose headroom
well before the source stops. The model's relock at ss that locked at
1.263 V therefore ran where the pump's match is outside its 1 % budget. The
model's range must end at these levels, and the up source needs more headroom
before the range reaches 1.3 V at ss.

The ``trickle`` bench sweeps the forced pump over the supply and prints the
ends where the main pump and the trickle fall to 90 % of their current, and the
range where up and down agree within 1 %. With one main switch on and the other
off, the first pump's match ended at 0.903 V at ss, below the 1.263 V where the
model's ss relock had locked. The idle current of the off side runs into the
dummy node, which the follower cannot hold in DC, so the idle output switch
leaks at 125 C. The bench therefore also sweeps with both main switches on, as
in the reset overlap. With the tracking pump of the loop gain notes, sources of
32/2 um a unit, up switches of 1.5 um a unit and lvt amplifier tails, the
match ran from 0.246 to 1.470 V at tt,
0.291 to 1.327 V at ss and 0.247 to 1.618 V at ff, the main pump stopped at 0.150
and 1.548 V, 0.193 and 1.410 V, and 0.124 and 1.630 V, and the trickle at 0.131
and 1.620 V, 0.157 and 1.522 V, and 0.115 and 1.703 V (``trickle``, schematic,
``signoff sim``, outside CI). That pump is not kept, and the bench's sweeps
with both switches on and its match rows stay with the fixed-current pump.

Clock switch on a dead reference
--------------------------------

The reference-side flops of the clock switch are clocked by the reference. With
the reference stopped while selected, they kept the reference side enabled and
the line side never armed, so ``clk_out`` stopped (high or low, as the
reference stopped) for the whole outage. Both flops now take ``ref_lost`` on
their reset (``dfrtp``), which clears the reference side without a clock. In the
``outswitch`` bench the reference stops high at 1165 ns while selected, and
``ref_lost`` and ``sel_line`` rise 120 ns later as the logic would raise them.
The output falls 0.5 ns after ``ref_lost`` and follows the line from the second
line fall after that (tt). The longest time without an output edge was
119.9 ns, and the shortest output phase of the whole run 639 ps (tt).

Hold droop
----------

In ``HOLD`` the pump is disabled (``en`` low) and held (``hold`` high), and
V_ctrl rests on the loop capacitor. The ``hold`` bench (``make hold``) releases
the preset switch at 100 ns from 0.55, 0.8 and 1.1 V and takes the slope of
V_ctrl from 5 to 20 us at 125 °C, with the bias running and the line's V-to-I
input on V_ctrl. The frequency stays within 1 % while V_ctrl moves by less than
0.01 T / K_T, which is 27 to 31 mV at the lock points of both corners.

.. list-table:: Hold droop at 125 °C, schematic (``hold``, ``line``)
   :header-rows: 1

   * - Corner
     - Droop from 0.55 / 0.8 / 1.1 V (mV/us)
     - Smallest V_ctrl margin (mV)
     - Time within 1 %
   * - ss, 1.71 V
     - -0.018 / -0.019 / -0.018
     - 29.2 (N = 28, band 6)
     - 1.5 ms
   * - ff, 1.71 V
     - -0.022 / -0.021 / +0.126
     - 27.3 (N = 31, band 1)
     - 210 us

The time is taken at the worst droop over the control range and the smallest
V_ctrl margin over the lock points. At ff the off up switch (``pfet_01v8_lvt``)
leaks V_ctrl upwards once V_ctrl is near 1.1 V, where the droop rises to
0.13 mV/us, and below 0.9 V the droop stays near 0.02 mV/us (about 1.2 ms). The
datasheet can state that the output frequency stays within 1 % for 200 us after
the reference is lost at 125 °C. The logic leaves ``HOLD`` for ``SEARCH`` after
1250 ``clk_div`` cycles (50 us), well inside that time.

Two-run form
------------

The ``loop`` and ``step`` benches fit the model at their corner, settle the
model, and then run the whole deck started near lock. The first form took the
lock point from forced windows: V_ctrl forced through 100 ohm, the window error
and the pump's charge measured at two levels, and the force moved to the point
where the error equals the static error that the charge gives, then let go.
The start that replaced it is described at the end of this section. The deck
does its steps in one run, with ``stop when``, ``alter`` and
``resume`` in its control block. ngspice prints "condition met", "pause
requested" and "simulation interrupted" at each stop, so the bench accepts
exactly those lines right after each stop and fails on them anywhere else.

In the first closed runs at tt the second forced window jumped by about
100 ps. ``sel_line`` rose between the first and second window, and the output
switch's first edges disturbed the ring. ``sel_line`` now rises at 2 ns, before
the line starts, as it stands in lock.

The pump's dummy node has a second operating point near ground (0.03 V), and
from there it took about 50 ns to reach V_ctrl while the source nodes drifted
for 250 ns. The charge per window at a fixed error fell from 11 to 1.4 fC over
300 ns, and the lock point drifted with it. The deck now starts the dummy node
at the forced level with ``.ic``.

The CI run of the forced-window start (commit f0a757b) started the
transistors 114 ps from lock at tt and 6 ps at ss, and the recorded cycles
drifted by 52.9 and 49.0 ps (1.8 ps at ff). Two faults combined. The control
block moved the force to the lock point and released it (``rforce`` to 1e12)
in the same pause, so V_ctrl never left the second forced level. And the lock
point from the two forced windows was wrong (0.644 V at tt, where the closed
loop settled at 0.686 V): the window error at a fixed V_ctrl still moved by
126 ps between the first two windows and by 6.5 ps a window after them, so
the two levels measured the deck's start transient as much as its K_T (96 ps/V
between the windows, 486 ps/V in a settled free run).

A free run of the whole deck at tt for 250 ns, injection off, V_ctrl forced
(schematic, outside CI) shows the start transient: the period is 1281.6 to 1282.0 ps
from 10 to 40 ns and 1279.7 ps from 80 ns on, while VREG dips by 1.6 mV and
recovers over about 80 ns and the band plates' level climbs from 0.796 to
0.817 V. The regulator's integrator (1.25 pF with 21 kohm) answering the
line's load at its start is the slow state; the period no longer follows the
plate level after 80 ns.

The start now avoids the transient instead of measuring through it:

1. The free run holds the first level (the fitted lock point) for 110 ns and
   reads the period over its last 15 ns. The second level is aimed at the
   target period (T_ref + static error of the fitted detector and pump) / N
   with the fitted K_T, and read 23 ns after its step. The two give the deck's
   own K_T, and the start level is the target on that line.
2. The closed run starts the line at the first reference edge, lets it run
   through one window, and restarts it by a second realign timed as the
   sequencer times it (see Divider). It holds V_ctrl at the start level for
   the five windows after that realign. After the fifth it moves the force
   by that window's error from the predicted static error over N K_T, holds
   3 ns while V_ctrl settles, and lets go in a pause of its own.
3. Four closed windows roll before the ten that are recorded.

At tt (``signoff sim ... loop --corner tt``, schematic, outside CI) the
second forced window still reads 141 ps where the first reads 6 ps, the third
47 ps; the release level was 0.6851 V against 0.6859 V in lock, the first
closed window was 12 ps from the predicted static error, and the ten recorded
windows drifted by 1.85 ps (static error 4.1 ps, spur -41.6 dBc). The loop
bench took 893 s of CPU there, with about six other runs on the machine.

The CI run of that start (commit e8a5736, clean clone, 8 cores, schematic)
met the lock
at tt (1.85 ps) and ff (0.64 ps) and missed it at ss (22.0 ps). At ss the
free run's second level lay only 5.3 mV from the first, the period moved by
1.0 ps between them and the deck's K_T came out at 189 ps/V against 330 ps/V
fitted, so the correction after the forced windows overshot and the first
closed window read -64 ps. A rerun at ss with the second level at least
15 mV from the first (``signoff sim``, schematic, outside CI) read 275 ps/V and started
16.7 ps from the predicted static error, and still drifted by 48.9 ps: the
error rose to +39 ps and then fell by about 6 ps a cycle through the ten
recorded windows (+39 to -9.6 ps) while V_ctrl climbed steadily from 1.0445
to 1.0531 V over 500 ns. At ss, in band 7, the line's period at a fixed
V_ctrl still lengthens by about 3 ps over the first microsecond, and the loop
follows it; the ``line`` bench's drift row (0.556 ps over 1 us at band 5, ss)
sees the same slow state at a smaller scale. The pump's ``pbias_slow`` moved
by only 0.17 mV over the run, so the pump's filter is not the cause; the
plate level and the regulator are the suspects, as at tt, with time constants
longer at ss. The 15 mV rule did not help and was not kept, since it was not
run at ss and ff for ``step``. The lock at ss stays pending with these
figures.

A free run of the whole deck at ss for 800 ns (band 7, V_ctrl forced at the
fitted 1.0487 V, injection off after 30 ns, schematic, outside CI) places the slow
state. The period reads 1287.2 ps at 150 ns, 1290.0 ps at 300 ns and
1290.7 ps from 600 ns on. VREG is within 0.4 mV of its final value from
150 ns on and the regulator's integrator node from 200 ns on, while the band
plates' level climbs from about 0.78 V at 150 ns to about 0.805 V (half of
VREG) by 500 ns. In band 7 every plate is an off plate held at that level, so
the plate divider (two 0.36 Mohm xhigh_po resistors on 130 fF, slower at ss
and 125 C) is the slow state, and the free run's level at 110 ns, 3 ps short
of the settled period, puts the start about 90 ps a window from lock. The
divider was tried at two 90 kohm resistors (l = 12.5 um), a quarter of the
time constant for 9 uA from VREG in place of 2 uA. In ``signoff sim`` runs
(schematic, outside CI) the ``line`` bench at ss gave 0.025 ps of drift over 1 us against
0.556 ps, with the band range unchanged (320.8 to 806.1 MHz), and the ``loop``
bench at ss drifted by 2.08 ps. The part of a CI run on that change that
finished before it was stopped gave 0.88 ps of drift at tt with a period
pattern of 4.72 ps, but at ss the loop settled at a static error of 23.5 ps
(1.2 ps before) and the spur rose to -32.5 dBc, over the -35 dBc row that is
met today. The divider stays at 0.36 Mohm until the ss static error with the
faster plate level is understood; the next step is that, held to the spur,
``line_drift`` and lock rows together.

The slow state at ss was then placed at the band plates' hold switches. A
1 us run of the line alone at ss (band 7, V_ctrl 0.9 V, schematic, outside CI)
shows the bottom plates of the off bits climbing from 0.98 to 1.08 V over
500 ns, 0.28 V above the plate rail, while the period lengthens from 1348.2 to
1354.9 ps. The hold switch is a minimum NMOS whose gate sits at the band bit
(1.71 V at ss) and which passes the 0.8 V plate level. With its source at the
rail and its body at ground it barely conducts while the hold node swings
high, and conducts well while it swings low, so the swinging hold node is
pumped up until its low peaks reach the rail. A capacitor of about 35 fF on
each hold node (3 to 9 ns with its resistor) keeps the hold node within 0.09 V
of the rail. The same run then drifts by 0.07 ps over 900 ns and the plates
sit at 0.80 V. A PMOS added to each switch, driven by the inverted bit, did as
well (0.03 ps). With the capacitors the ``line`` bench gave 0.003, 0.011 and
0.018 ps of drift over 1 us at tt, ss and ff, with the range 439.5 to
982.9 MHz at tt, 320.8 to 807.3 MHz at ss and 633.6 to 1220.0 MHz at ff
(``signoff sim``, schematic, outside CI).

The change moved the band 7 lock point at ss by 30 mV and exposed the
regulator's own start. In the ``loop`` bench at ss the three forced windows
read 67, 191 and 300 ps and the correction asked for 48 mV, which the bench
refuses. A 140 ns run of the whole deck at ss with V_ctrl held at the start
level shows the same period in the closed and the free deck (1294 to 1295 ps
from 50 to 90 ns, falling to 1291.7 ps at 110 ns) while VREG dips to 1.604 V
and recovers over more than 100 ns. The free run, read at 95 to 110 ns and
135 to 150 ns, gave 214 ps/V, and a free run held 150 ns at the second level
228 ps/V, against 338 ps/V in the fit. Letting the line run free for 140 ns
before the first reference edge of the closed run met the lock at tt
(start error 0.06 ps, drift 0.54 ps, static error 3.4 ps, spur -41.3 dBc,
period pattern 4.45 ps), but at ss the correction overshot to -129 ps and the
loop, at g = 0.18, was still settling through the recorded cycles (drift
55 ps, spur -26.7 dBc), and the ``step`` bench at ss counted 10 corrections of
the wrong sign (``signoff sim``, schematic, outside CI), where it took 1468 s
of CPU against its 25 minutes. The spur and correction-sign rows are met
today, so neither change is kept. The hold capacitors wait for a
start at ss that brings the regulator and the line's deck K_T into the start
level.

Reference-loss deck
-------------------

In the CI run of commit f0a757b the ``refloss`` bench gave no value at any
corner: ngspice had not finished after 30 minutes. The deck's control block
wrote its list of control levels as one quoted string, so ``foreach`` ran
once per band with the whole string as the level, the preset fit indexed a
scalar, every preset came out as 0 V, and the four 660 ns cases ran with the
line nearly stopped. The levels and the measured frequencies are now ngspice
lists. At tt (``signoff sim ... refloss --corner tt``, schematic, outside CI)
the presets came out at 0.996 V (lock), 1.080 V (3 % fast), 0.955 V (1.5 %
slow) and 1.228 V (3 % fast at N = 28); the shortest fb phase was 562.8 ps and
the longest gap 6.08 ns, both within their rows. The bench took about 20
minutes there, so it runs at reltol 1e-3. Its cases now run as two benches
with 40 minutes each (see Run time).

The same run misses ``refloss_detector_clear``. A 60 ns rerun of the 3 % fast
case with ``sel`` and the detector inputs saved (schematic, outside CI) shows the
sequence: the window opened at 48.78 ns, the ring's own edge came at
49.12 ns and raised DN at 49.53 ns, the timeout rose at 50.12 ns and cleared
DN, and the reference, which reached the mux at 50.29 ns, raised UP at
50.72 ns, after the timeout, and UP stayed high until the next window. The
timeout came 1.33 ns after the window opened, where the ``divider`` bench
measures 2.65 line periods (3.4 ns) at ff with its line stand-in stopped
after the fb fall that opens the window. In the loop the ring keeps running
through the open window, which that bench does not cover. The early timeout
does not come from the missed-edge latch. It is the count-4 decode that drove
``timeout`` without the counter clock's gating, so it pulsed as the ripple
passed through 100 at the wrap from 7 to 0 (see Divider).

The deck had the counter's fb input on ``fb`` and the clock switch on
``tap``, the reverse of the top level, so the counter's gated clocks loaded the
node whose phases the rows measure. It is now wired as the top level. Two short
cases were added to each bench, the line 0.3 % slow at N = 31 and N = 28 in
``refloss`` and 3.1 % fast (the fast edge of the frequency lock's hand-over) at
N = 31 and N = 28 in ``refloss_fast``. Each runs 100 ns, which covers its first
two windows after the realign, because the first capture carries the largest
error of such a case and the loss and return are already run by the lock and
3 % cases. Every case runs 1 ns past its length, so that a timeout at its end
can be judged for the pump state, which the post script reads 1 ns after the
timeout. A timeout in that last nanosecond lies beyond the case. Without it the
ss run of ``refloss`` failed on a mid-cycle timeout 0.57 ns before the end of
the record.

With the top level's wiring and the counter's settled mid-cycle timeout the
two benches gave the following (``signoff sim``, schematic, outside CI).

======= ======================================= ============================================
Corner  refloss: phase (ps), gap (ns), pumping  refloss_fast: phase (ps), gap (ns), pumping
======= ======================================= ============================================
tt      586.3, 6.168, 0                         614.3, 6.256, 0
ss      594.7, 8.029, 0                         613.1, 8.090, 0
ff      476.1, 4.644, 0                         618.1, 4.714, 0
======= ======================================= ============================================

The 1.5 % slow case at ff rose from 437.4 to 640.0 ps with the wiring, and no
timeout now ends with the pump on in any case, since the early timeout at the
wrap is gone. The shortest phase at ff, 476.1 ps, is in the first window of the
0.3 % slow case at N = 31. Both gap rows miss at ss, where the miswired deck
gave 7.85 and 7.94 ns. The longest gap comes while the reference is stuck low
or returning. ``sel`` opens, the mux holds the ring, and the counter's replica
delay raises ``timeout`` 6.44 ns later at ss (3.42 ns at ff). The timeout
cannot be shortened at ss without falling under 2.5 line periods at ff, so the
replica's spread over the corners must narrow.

A reference edge that reaches the mux before the ring's own edge ends the fb
high phase that the own edge began, so the phase is the time from the arming
fb fall to the reference edge. Three forms that keep a slow capture above
500 ps were tried on a deck of the line alone (plain ngspice with the kit's
corner files, schematic, outside CI), with ``sel`` opened 120 ps after the fb
fall and the reference swept from 420 to 900 ps after it. The first took a
mark from two inverters on the third stage's output into a set-reset latch
that opened the reference's way into the mux. The way opened 627 ps after the
fb fall at tt, 10 ps before the own edge, which would have delayed the
injected edge in lock. The second added a latch that refused a reference seen
before the mark, but its sense chain made it act only on edges that came
before the open, which the open already refuses. The third split the window
latch beside the mux. ``selb`` still fell at the open and held the own edge,
while ``selm``, which lets the reference in, rose only once the third stage had
risen, at 540, 567 and 527 ps after the fb fall at tt, ss and ff, 104, 87 and
118 ps before the own edge. In the two benches it met every phase row (535.5 ps
at ff) and cleared every detector, but it injected an early reference at the
mark instead of refusing it as a timeout, so the output carried the mark's
phase, it raised the gaps at ss to 8.07 and 8.12 ns, and ``loop``, ``step``,
``line`` and ``pfdcp`` were not run on it. It is not kept, and
``refloss_phase`` stays pending at ff. A refusal needs the counter's timeout,
which the line alone cannot raise.

The replica delay's spread came from its capacitors. Run alone on the kit's
corner files (plain ngspice, schematic, outside CI), the chain of four
inverters, poly resistors and MIM capacitors took 4.35, 5.87 and 3.13 ns at tt,
ss and ff. With the transistors at tt and the resistors and capacitors at their
high and low corners it took 5.68 and 3.27 ns, and with the transistors at ss
and ff and both passives nominal 4.52 and 4.20 ns, so the resistor and the MIM
capacitor, whose corners move together, set most of the 1.88 ratio. The MIM
capacitors were replaced by NMOS gates of 1.5 by 1.5 um, whose oxide spreads far less,
and the chain alone then spreads 1.39 times. With resistors 9.5 um long the
``divider`` bench read the timeout at 4.39, 5.22 and 3.64 ns (3.40, 4.04 and
2.82 line periods, against 3.69, 5.00 and 2.65 before) at tt, ss and ff, and
the longest gaps of the reference-loss cases became 5.79, 6.75 and 4.86 ns in
``refloss`` and 5.88, 6.79 and 4.93 ns in ``refloss_fast`` (schematic,
``signoff sim`` of commit 972e10b, outside CI). The fitted model's relock at
ss, N = 31, from the line 4 % slow then ended in ``SEARCH``: after the return
``FINE`` at band 7, with g = 0.178, ran out its 480-cycle timer 19.5 us after
entry, where the first counter's run reached ``ACQUIRE`` after 16.65 us. The
model's free ring does not see the timeout, so the two runs part only through
the count readings of the earlier locked cycles, and the case sits at the edge
of ``FINE``'s timer at band 7 and the lowest g. With resistors 11 um long the
timeout was 4.94, 5.86 and 4.11 ns (3.83, 4.54 and 3.18 line periods), the
longest gaps 6.34, 7.39 and 5.33 ns in ``refloss`` and 6.44, 7.43 and 5.41 ns
in ``refloss_fast``, and the shortest phases unchanged (schematic,
``signoff sim`` of commit 3d03936, outside CI), but the model's relock at ss
again ended in ``SEARCH``. The counter therefore keeps its MIM capacitors, and
both gap rows stay pending at ss until the scaled line takes N = 31 out of band
7 there and the relock gains margin.

A third attempt left the replica alone and shortened the path from its end to
the ring's restart. In the reference-loss deck at ss, ``sel`` fell 0.71 ns
after ``seld`` rose, through the ``missed`` latch, the window reset, the window
flop and the ``sel`` driver, and ``fb`` rose 1.53 ns after that. ``seld`` was
moved to the output end of its NAND, the ``missed`` pull-up widened to 1 um,
the window reset's pull-down and driver, the window flop's clear and the
``sel`` driver's pull-up and pull-down widened about twice, and the path fell
to 0.45 ns. The longest gaps at ss became 7.81 ns in ``refloss`` and 7.85 ns in
``refloss_fast`` (4.54 and 4.61 ns at ff, shortest phase at ff 480.3 ps) and
the divider's timeout at ss 6.339 ns (branch ``h_gap3``, commit 670b416,
schematic, ``signoff sim``, outside CI). The fitted timeout moved with it from
6.44 to 6.33 ns, because ``missed`` drives the timeout too, and the model's
relock at ss, N = 31, from 4 % slow again ended in ``SEARCH``. The change is not
kept. Three attempts have now met both gap rows and each failed the same
relock at band 7 and g = 0.178, so the gap rows wait on the scaled line.

With the realign release latch's pull-up widened for ss and -40 °C, the
operating point of the closed-loop deck at ff failed every stepping method and
fell back to a transient operating point that did not end, so ``loop`` and
``step`` at ff ran out of time in the CI run of commit b336396. The deck now
gives ``seenb`` and ``seen`` their idle levels as start values, as it does for
the counter's timer chain, and the operating point converges at once.

The ``line`` bench's copy of the search rules puts N = 31 in band 5 at tt,
7 at ss and 2 at ff, while the fit behind ``loop`` and ``step`` takes the band
whose lock point lies nearest the middle control level: 6 at tt, 7 at ss and 1
at ff (CI run of commit 718ba0f, schematic). At tt and ff the closed-loop
decks therefore run one band away from the one the search would take, at
0.686 V in place of about 0.959 V at tt. The fit has to take the band from the
search's rules before the loop figures at tt and ff describe the IP's own
operating point (pending ``loop-band``).

The presets were interpolated linearly between free runs at 0.6, 0.85 and
1.1 V, and the line's curvature moved the cases by as much as the offsets
tested (the 0.3 % slow case at N = 31 ran 0.46 % slow at ff and 0.04 % slow at
tt). Each case is now preset from three free runs of its band, each the first
count cycle of the case's own deck with injection on, cut at 48.5 ns before the
reference edge at 50 ns acts, and each read over the same 20 periods from
12 ns. The first runs at 0.85 V, a Newton step at 0.3 of the frequency a volt
takes the second to the near end of the band's targets, at least 3 % away,
and a secant through both puts the third 0.17 of the targets' span inside
their far end. Each preset is the secant through the two runs that bracket its
target, corrected by two Newton steps on the parabola through the three. The
post script repeats each preset from the printed runs, reads each case's
offset from its own first count cycle, prints it, and fails the bench when a
case lies more than 0.05 points from its stated offset. No free run is added.
Band 6 at ss reached only 759 MHz at 1.04 V, so N = 31 stays in band 7 at ss,
and N = 28 takes the band one below N = 31's. Every case then lay within 0.02
points of its stated offset at ss and ff (worst 0.0175, the 1.5 % slow case at
ss). At ff the 3 % fast case at N = 31 (band 3, 0.9587 V, 2.9965 % fast) showed
a 306.6 ps ``fb`` phase while the 3.1 % fast case gave 613.2 ps, and the cause
has not been found (``refloss`` and ``refloss_fast``, schematic, ``signoff
sim``, outside CI).

Simulator tolerance
-------------------

The closed-loop decks ran at ``reltol=1e-3``. ``make loop-reltol`` ran ``loop``
and ``step`` once per corner at 1e-4 (schematic, ``signoff sim`` of commit
4af3923, outside CI), against the CI run of commit a5e0ac3, whose decks are the
same at N = 31.

.. list-table:: Recorded figures at 1e-3 and 1e-4
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - drift over the record, ps
     - 1.84, 2.14
     - 21.96, 20.41
     - 0.66, 1.68
   * - static error, ps
     - 3.93, 4.33
     - 1.13, 0.10
     - 4.98, 4.50
   * - period pattern, ps
     - 5.06, 5.43
     - 2.64, 2.00
     - 4.84, 3.65
   * - spur, dBc
     - -41.62, -42.14
     - -42.42, -41.80
     - -39.76, -40.29
   * - start error, ps
     - -12.05, -11.94
     - -46.28, -50.48
     - 0.57, 0.70
   * - step's model error, %
     - 16.7, 18.0
     - 81.0, 79.7
     - 20.6, 23.1
   * - corrections of the wrong sign, loop and step
     - 0 and 0, 0 and 0
     - 5 and 0, 5 and 0
     - 0 and 0, 0 and 0

At tt no picosecond row moved by more than 0.4 ps. At ss the start and the slow
state move the whole record, and at ff the locked errors at 1e-4 scatter by
about 1 ps from cycle to cycle where at 1e-3 they settle smoothly. The drift,
the static error at ss and the pattern moved by 0.6 to 1.6 ps there. No row changed between met and
missed. ``loop`` and ``step`` therefore ran at 1e-4 at ss and ff and at 1e-3
at tt. Since the restart by a realign lengthened their closed runs, ff runs at
1e-3 as tt does, which the comparison above favours there, and 1e-4 cost about
a fifth more CPU in 20 ns of the deck at ss and ff (plain ngspice, outside
CI). At ss the deck at 1e-3 stopped with a time step too small at 90 ns, where
the second realign releases the line (``loop``, schematic, ``signoff sim``,
outside CI), so the slow corners keep 1e-4. The CI run of commit 7e22cab, at 1e-4 at ss and ff, took 1291 to
1602 s of CPU in those four runs, and the CI run of commit 625abc6, with every
corner at 1e-3, 1230 to 1422 s, so 1e-4 costs 3 to 13 % there. The two jobs
took 46.6 and 47.4 minutes on 8 cores and 332 and 345 minutes of busy CPU: the
same deck at tt took 944 s in the run of commit a5e0ac3 and 1249 s in that of
625abc6, so the machine's own speed moved more than the tolerance did.

Both ends of N
--------------

``loop`` takes N from ``LOOP_N``, and ``make loop-n28`` runs it at N = 28 at tt,
ss and ff. The free run's reading windows at first held 13 rises only above
765 MHz, so the N = 28 runs stopped in the free run; each window now stretches
with the target period, and the fit's timeout deck runs at the loop's N. On the
landed line (schematic, ``signoff sim`` of commit 36eee73 at reltol 1e-3,
outside CI) the loop at N = 28 reached its operating point and locked at tt
and ff. At tt it took band 4 with g = 0.380, started 4.78 ps from lock, drifted
0.57 ps and held a static error of 6.76 ps, a spur of -40.00 dBc and a period
pattern of 8.52 ps. At ff it took band 0 with g = 0.540, started 0.38 ps from
lock, drifted 1.02 ps and held 0.18 ps, -42.93 dBc and 3.63 ps. At ss it took
band 7 with g = 0.253 and did not settle: 6 of 13 corrections had the wrong
sign, the record drifted 59.6 ps, and the spur was -34.31 dBc with a pattern
of 32.82 ps, the slow state of the off plates at ss at the top band. The period
pattern misses 5 ps at tt and ss. The bench's 31-edge count row does not apply
at N = 28 and was missed at every corner as expected.

Run time
--------

With the restart by a realign and five forced windows the closed runs of
``loop`` and ``step`` span 21.5 and 24.5 reference periods in place of 17.5 and
20.5. The CI run of commit d13ebb7 did not finish within its 120 minutes. In
the clean-clone run of commit 9cc0d67, whose benches are the same, ``loop`` and
``step`` at ff ran on to their 60 and 70 minutes, and the six reference-loss
benches, which start last, were still running 80 minutes in. Three cuts
followed:

* The fit at a corner (about 300 s of CPU) and the deck's free run (about
  400 s) are the same computation in ``model``, ``loop`` and ``step``. The
  first of them to reach one now runs it, and the others take its value from
  the sign-off run's ``shared`` folder (``tcl/share.tcl``, keyed by the md5 of
  the corner's header and netlist and the run's inputs), or wait while it
  runs. A bench that finds the first one failed runs its own.
* ff runs the deck at reltol 1e-3 as tt does (see Simulator tolerance); ss
  keeps 1e-4, where 1e-3 stopped at the realign's release.
* ``model``, ``loop``, ``step``, the reference-loss benches and the longer
  block benches have time-outs of 45 to 100 minutes, so that a slower machine
  does not stop a bench that would finish.

Two preroll cycles in place of four were also tried. In the clean-clone CI run
of commit 777c974 ``loop`` then drifted 2.99, 1.66 and 3.54 ps at tt, ss and
ff, against 1.37 ps at tt with four, and at ``ss_cold`` 5.05 ps against
2.58 ps (``make crossings-cold``'s ``loop``, schematic, outside CI), because
the loop settles 7 to 15 ps from the predicted static error and the record
then still follows that tail. Four cycles stay. That run took 95 minutes on 8
cores and 690 minutes of busy CPU, with about 75 CPU-minutes of other
simulations beside it in its first 50 minutes: ``loop`` took 2408 to 2651 s at
a corner, ``step`` 1941 to 2215 s, ``model`` 228 to 267 s with the fit
shared, and each reference-loss bench 26 to 30 minutes from about 57 minutes
into the job (pending ``cpu-budget``). ngspice's ``snsave`` and ``snload``,
which would let ``step`` go on from the state of ``loop`` at its first closed
window, stopped with a segmentation fault on this deck.

With four preroll cycles again, the clean-clone CI run of commit 1cff02d (8
cores, no other load) ended in SIGNOFF OPEN after 80 minutes and 574 minutes
of busy CPU: ``loop`` took 2060 to 2433 s at a corner, ``step`` 1921 to
2245 s and ``model`` 213 to 232 s, and the reference-loss benches, from about
43 minutes into the job, ended it. ``loop`` ran to its end at ff for the first
time and met every lock row there, with a drift of 1.28 ps.

The CI run of commit 5842144 took 54 minutes on 8 cores and about 300 minutes
of busy CPU. Each run folder's wall time, with every core busy, was 1315 to
1520 s for ``refloss``, 1097 to 1150 s for ``loop``, 1101 to 1128 s for
``step``, 534 to 591 s for ``line``, 275 to 486 s for ``ldo``, 307 to 385 s
for ``outswitch``, 176 to 251 s for ``divider`` and 179 to 224 s for each of
the 13 ``pfdcp`` runs. Signoff starts the benches in the order of their first
row, so ``refloss``, whose rows came after the divider's, started 26 minutes
into the job and ended it. Its rows now come first among the project's rows.

Every time step of a ``refloss`` case sat at the 20 ps limit (33,161 points a
660 ns case), so the step count sets its cost. The KLU solver and looser
convergence tolerances changed neither. The deck now runs the free line only
at the control levels that a preset interpolates to (four runs of 34 ns in
place of six of 40 ns), which gives the same presets. Two locked reference
edges before the loss in place of three took 40 ns off each case, but the
returning edges then sampled other points of the line's cycle, and at ff the
slow case's shortest phase went from 437.2 to 642.0 ps (``signoff sim``,
outside CI), so the worst case was no longer hit and the three edges stay. A
40 ps limit cut the bench to about 55 % but moved the ss and ff figures (the
lock case at ss gave fb phases of 642 ps at 20 ps and 543 to 596 ps at 30 and
40 ps, because the reference lands within 100 ps of the ring's own edge
there), so the cases keep 20 ps.

Most of ``pfdcp`` went into its event sweep at reltol 1e-5, and about 47 s into
DC points that each end in gmin stepping. The noise that reltol 1e-4 left on
the 0.2 mV steps of V_ctrl came from long time steps across the detector and
pump edges, not from the accuracy of V_ctrl, so the sweep runs at reltol 1e-4
with trtol 2, which leaves as little noise as 1e-5. Only the net pump current
is swept over the control range, each switch alone is taken at V_cm, and one
lead-in event precedes the 17 events of the sweep. With KLU this halves the
run, and the static phase error moved by at most 0.65 ps at tt, ss, ff and the
first four mismatch samples (``signoff sim``, outside CI). Events closer than
about 5 ns moved it by 1.3 to 3.4 ps, and device bypass distorted the event
charge and the DC currents, so neither is used.

The ``line``, ``ldo`` and ``divider`` runs continued well past the edges their
measures read. Each now keeps its end time and pauses with ``stop when`` after
its last measured edge, because a computed end time stopped ngspice with a
time step too small at ss. In ``line`` the 0.75 and 0.9 V points, which give
K_T, keep 5 ps steps and the other levels take 10 ps, which moves their
frequencies by at most 0.12 %; the drift run keeps 10 ps, since 20 ps raised
the ff drift from 0.0025 to 0.0225 ps. ``ldo`` takes its PSRR over two cycles
of the 1 MHz ripple from 0.5 us with a straight-line detrend (within 0.15 dB of
three cycles from 1 us), and its start-up run stops at the first point at
1.576 V. The divider's timeout is read in the second window of the C = 7 run,
0.04 to 0.17 % longer than in a separate run. The ring's edges set the step in
these decks, so a larger step limit saves nothing. In ``outswitch`` the
1400 ns switchover run is about 90 % of the bench, its step is held by both
the 20 ps limit and the truncation error, and its sel steps are 90 ns apart
because a handover to the reference can park the output for up to 99 ns, so
it is unchanged.

Since the start in lock took three forced windows, the ``step`` bench
compares 6 windows after the step and 6 after its return, fewer than the 16
cycles that the model agreement row names. With 8 and 8 (24 windows, the step
at the ninth) the bench at ss counted one correction of the wrong sign in the
last windows, where the loop follows the slow state at ss away from its error
before the step (0 in the 20-window form, ``signoff sim``, outside CI), and the
correction-sign row is met today. With the step at the fifth window, one
closed window after the forced ones, 8 and 8 fit in 20 windows and gave 18.4 %
at tt, but at ss the first closed windows still carry the start error. A model
started from the transistors' first closed window gave 38.8 % at tt, because
the model's static error (17 ps) and the transistors' (4 ps) differ and the
model settles toward its own through the compared windows. The bench stays at
6 and 6 until the slow state at ss is resolved.

The model bench runs the cold starts at N = 28 and the relocks at N = 31.
Each relock case starts from the line 4 % off, so its first lock is the
N = 31 cold start, and the bench stays within its 5 minutes (273 s at tt,
``signoff sim``, outside CI).

At ff the N = 28 cold start from the line 4 % fast ends in ``FAILED``. The
search stepped from band 4 down to band 0 and ended there with a count of
about 69. The fitted ff line gives 723 MHz in band 0 at the search's control
level of 0.825 V (``fit/tuning.log`` of the model bench in the CI run of
commit c9873e2), so 4 % fast it runs at 752 MHz, 7.5 % above the 700 MHz that
N = 28 needs, beyond the search's 6 % window. Band 0 reaches 700 MHz near
0.7 V, inside the control range, so the range itself holds and the miss is the
band's centre at ff. The drawn line is resized from its extracted figures, and
the band centres are set again then.

The CI run of commit 4cdb819, with these changes, took 47.8 minutes on 8 cores
and 259 minutes of busy CPU, against 54 and about 300 before. ``pfdcp`` took
71 to 99 s a run, ``line`` 310 to 317 s, ``ldo`` 161 to 264 s and ``divider``
156 to 217 s, while ``refloss`` still took 1419 to 1649 s a corner. It starts
after every bench that a row of the specification names, about 19 minutes
into the job, and for its last 22 minutes it runs alone on three of the eight
cores. Both budgets stay pending.

Since ``refloss`` ended the job alone, its four cases now run as two benches
from one deck body: ``refloss`` takes the lock case and the line 1.5 % slow,
``refloss_fast`` the line 3 % fast at N = 31 and at N = 28. Each case is the
same 660 ns run as before. The three rows of the reference-loss cases became
six, the ``refloss`` rows for the first two cases and the ``refloss_fast``
rows, with the same limits, for the other two, so every case is still judged
against every limit.

In the CI run of commit c9873e2 the two benches took 871 to 1028 s each, and
the job took 44.1 minutes on 8 cores. The busy CPU was 302 minutes, with every
bench 10 to 25 % slower than in the run of commit 4cdb819 (``step`` 1285 to
1301 s against 1007 to 1068 s), and ``model`` at ff took 310 s against its
5 minutes. The CPU budget stays pending.

The step limit of the closed-loop decks was tried again at ff (``loop``,
schematic, ``signoff sim``, outside CI). At 20 ps the bench took 497 s of CPU against
991 s in CI, but the locked error moved by up to 7.8 ps from cycle to cycle
(lock drift 7.76 ps against 0.64 ps, spur -39.4 dBc, period pattern 6.01 ps).
With 20 ps and trtol 1 the truncation error shortens the steps at every edge,
and the run took 703 s and drifted 20.5 ps. In both the pump's charge per event
follows the placement of the steps, so the decks keep 10 ps.

Each reference-loss bench now measures the free line only in the bands and at
the levels that its own two presets interpolate to. At ss the lock and slow
bench runs two of its former four 34 ns free runs, and its presets and figures
are unchanged (602.19 ps, 7.85 ns and 0, schematic, ``signoff sim``, outside
CI), as are the fast bench's at ff (492.19 ps, 4.55 ns and 2). The
impulse sensitivity of the noise budget takes 20 kicks in place of 24, which
shortens its transient from 70 to 59 ns.

The CI run of commit 4a8c35b, with these changes, took 29.6 minutes on 8 cores
and 210 minutes of busy CPU. ``loop`` took 715 to 739 s a corner, ``step`` 790
to 817 s and ``model`` 162 to 215 s. Every bench was 25 to 40 % cheaper than
in the run of commit c9873e2, far more than the cuts above explain, so the
machine's speed between runs still sets much of the total. The CPU budget
stays pending.

The closed cases of the ``model`` and ``logic`` benches compiled the logic in
Icarus and the model in OpenVAF for every case, about 5 s of CPU each. They now
compile once a work folder, and the impulse sensitivity run saves only ``fb``
and ``vreg``. Every printed figure of both benches is unchanged at tt, ss and
ff, and ``logic`` fell from 582 to 472 s of CPU (``signoff sim``, outside CI,
with other runs on the machine). In the reference-loss decks each ``reset``
reads the kit's model files again (4 to 6.5 s) and clears any ``save`` list,
and each operating point ends in dynamic gmin stepping (2.6 to 4 s). Every
``fb`` edge from 11 ns to the end of a case is read, so no simulated time can
go, and ``noopiter`` left a 101 ns case identical at tt without a clear saving.

The free run of the loop decks was started from the levels of a 120 ns run
of the line with its regulator, bias and loads (VREG, the regulator's inner
nodes, the plate level and the twelve hold nodes), with the first reference
edge at 2 ns, because with the edge at 10 ns the regulator, set for the
running line, rose to 1.6126 V while the line waited and the period drifted as
from rest. Each level was then read 6 and 8 ns after its start, the free run
shrank from 152 to 51 ns, about 100 s of CPU a bench, and every ``loop`` and
``step`` figure at tt held within 0.4 ps. At ss ``step`` counted 2 corrections
of the wrong sign and ``loop`` drifted 50.6 ps, since the off plates' slow state
there lasts about 500 ns, far beyond the settle run (``signoff sim``, outside
CI). One forced window and two pre-roll cycles on top of it raised the start
error at tt to 31 to 88 ps. Neither is kept, and the settled start waits for
the line's slow state to go.

The CI run of commit a5e0ac3, on a clean clone of an otherwise idle machine,
took 44.2 minutes on 8 cores and 306 minutes of busy CPU. ``loop`` took 937 to
1008 s a corner, ``step`` 1236 to 1335 s, ``model`` 238 to 273 s and ``logic``
394 s. The CPU budget stays pending.

Band search at the end bands, and writes during reference loss
--------------------------------------------------------------

At ff and N = 28 the search read band 0 at 723 MHz at the preset level, 752 MHz
with the line 4 % fast, a count of 68.8. That lies outside the 6 % window, so
the cold start ended in ``FAILED``, although band 0 reaches 633 MHz at 0.45 V.
``FINE`` can tune an end band only one way, so the search now also takes band 0
with a count of 65 to 72 and band 7 with 56 to 63. With this change the cold
starts at ff lock in 18.5 to 24.9 µs and the relocks in 23.3 µs (``model``
bench, fitted model and logic in Icarus, ``signoff sim``, outside CI).

``FINE`` had pushed ``4e - 2`` trickle cycles a reading. With I_cp tracking the
line the trickle moves the count 2.6 times further at g = 0.560 than at 0.214,
so no fixed length suits both ends: at g = 0.560 it carried the line past 65,
and at g = 0.214 it left ``FINE`` short of 65 at its timer. The step in cycles a
count is now learnt from the cycles pushed and the counts moved, starting from
a value safe at g = 0.560. The first form divided by the counts moved plus one.
In the ``model`` bench at tt (relock at N = 31, line 4 % fast) a first push of
5 cycles read no move, the step doubled, and the second push carried the count
from 63 to 67; ``FINE`` then returned to ``SEARCH`` twice. A reading lies within
one count of the line, so the line may have moved up to 2 counts more than the
readings show. With the counts moved plus two as the divisor in every case the
start from band 7 7.5 % slow at g = 0.214 missed the 16 µs timer in the Icarus
sequencer bench. The divisor is now the counts moved plus two up to a move of 2
counts and plus one beyond, and the timer is 480 cycles (19.2 µs). A
cycle-level study in a short script (not kept), with the gate's quantisation
phase drawn at random, checked the three divisors over 300 starts each from
counts 56.2 to 71.9: plus two throughout timed out in up to 87 % of the starts
from 71.9 at g = 0.178 and 13 % at g = 0.214, plus one from a move of 2 counts
passed 65 in 12 % of the starts from 71.9 at g = 0.178 and 0.214, and the rule kept
reached 65 in every start at g = 0.214 and 0.560 without passing it, within
438 cycles. At g = 0.178 it still passes 65 from 71.9 in 13 % of the starts.

Readings that ``FINE`` used had included the trickle pulse in their first half.
Such a reading lags the line, and after a long push the next push overshot in
the same study. A reading now counts only halves that begin after the last
trickle cycle, except after a push of 8 cycles or fewer.

An early exit from ``FINE`` after two gates without progress would fire
during the normal creep at low g. ``FINE`` leaves early only after 48
cycles pushed one way without 2 counts of progress, which at g = 0.178 would
have moved a free line by 5.5 counts. A line beyond the reach of band 7 leaves
``FINE`` at cycle 350 of 480 and ends in ``FAILED`` after three returns
(Icarus sequencer bench).

In ``HOLD`` a write of C sent the sequencer to ``SEARCH``, whose gate is clocked
by the dead reference, and ``SEARCH`` restarted itself while the reference was
lost. ``SEARCH`` now goes to ``HOLD`` on reference loss, and a write to ``CTRL``
made while the reference is lost is stored and acted on when it returns.

The case with C written during a 50 µs loss of the reference first judged the
output from two integrators of the ``clk_out`` phases in the deck. Their
operating point sat at 1 MV, since the ramp current had only the 1 TΩ leak, and
with the ramps gated after time zero the case took 125 s of CPU against about
20 s for a 40 µs case. The output is now judged from its samples every 10 ns,
and the case takes 62 s. The whole ``logic`` bench took 381.8 s of CPU
(``signoff sim``, outside CI, 79 sequencer checks and 19 model cases), against
281 s in the CI run of commit 4a8c35b with 18 model cases.

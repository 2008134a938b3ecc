# Arete-Tick

Arete-Tick is a multiplying delay-locked loop (MDLL) with its own regulator. It
makes the 700 to 775 MHz system clock of a battery-powered IEEE 802.15.4 radio
SoC from a 25 MHz crystal, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. The
output is N × 25 MHz with N = 24 + C and C = 4 to 7. The divider is an
integrated P&S counter in place of a loadable swallow counter: a TSPC 3/4
prescaler drives a divide-by-8 of TSPC flops, pass-gate XNORs compare the count
with 1C1C0, and an RS flip-flop switches the prescaler to divide by 3 until the
top bit clears, so a cycle is 4C + 3(8 - C) = 24 + C line periods.

```
make lock     # the closed loop on transistors at tt, and its figures
make test     # the measurement tests, as CI runs them
```

## Block diagram

```
 ref_in ─ refbuf ─┬───────────────────────────────────────────────┐
                  │   ┌──────── vreg 1.6 V (ldo) ───┐             │
                  └──►│ mux ─► 4 starved stages ─► fb├─┬─► counter ─► sel, timeout, clk_div
             sel ────►│  ▲        ▲ band[2:0]        │ └─► tap ─► prescaler 3/4 ─► counter
                      └──┼────────┼──────────────────┘       └─► clock_switch ◄── ref
                         │      vctrl                                │
                ref_pd, fb_pd ─► pfd ─► charge_pump ─► loop_cap      ▼
   bias (VREF, VCM, bias currents) ─► ldo ─► vreg             output_buffer ─► clk_out
```

Once in every reference period the mux replaces the ring's own rising edge with
the reference edge. The counter opens the window from the ring's falling edge
before it, and a reference that comes more than about 0.1 period before the own
edge waits for an enable from the line's third stage, so no phase of the ring
is cut below 500 ps. The detector compares the two edges through a matched pair
of NAND gates beside the mux, and the pump trims the line delay until the ring's
own edge lands on the reference edge. The blocks, their ports and the signals
between them are in [doc/blocks.rst](doc/blocks.rst).

## Results

The figures below come from the clean-clone run of `.ci/run` on commit
1cff02d, which ended in SIGNOFF OPEN: every row that failed in it stands in
`signoff/pending`. Block benches and the closed loop are schematic runs
(transistors, with junction areas and wire loads from the line's floorplan)
at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V,
-40 °C, low R and C). The `loop` and `step` figures come from the whole
transistor deck started in lock (two-run form): the start level comes from
settled free runs of the same deck, the deck starts the line, restarts it by a
realign timed as the sequencer times it, holds the level five windows,
corrects it once and lets go, and four cycles roll before the ten recorded.
The `model` figures come from the behavioural model fitted at each corner by
block simulations, with the control logic in Icarus for the cold starts and
relocks; the fit and the deck's free run at a corner run once for `model`,
`loop` and `step`. The band that the loop runs is the one that the
sequencer's search takes in Icarus on the fitted band frequencies. No figure
comes from an extracted layout. Every figure in the table is for the nominal
device, and mismatch of the bias and the regulator is not covered: the bias
reference has no trim, so mismatch moves VREF and with it VREG, the line's
frequency in every band and the regulator's headroom at 1.71 V. A dash marks a
figure that the run did not print.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency, band 0 at its lowest level | ≤ 700 MHz | 304.5 | 231.9 | 427.3 | `line`, schematic |
| highest frequency, band 7 at its highest level | ≥ 775 MHz | 1084.9 | 901.3 | 1355.0 | `line`, schematic |
| line period drift over 1 us | ≤ 0.2 ps | 0.0006 | 0.0475 | 0.0000 | `line`, schematic |
| headroom of band 7 over 775 MHz | ≥ 8 % | 40.0 | 16.3 | 74.8 | `line`, schematic |
| headroom of 700 MHz over band 0 | ≥ 8 % | 129.9 | 201.8 | 63.8 | `line`, schematic |
| band the search takes in the RTL, N = 28 and N = 31 | 1 to 6 | 5, 5 | 6, 7 | 3, 3 | `line`, schematic, and RTL in Icarus |
| line current at the lock points, N = 28 and 31, uA |  | 939, 1089 | 900, 842 | 1086, 1249 | `line`, schematic |
| band the loop runs, N = 31 |  | 5 | 7 | 3 | fit, RTL in Icarus |
| lock, drift over 10 recorded cycles | ≤ 5 ps | 1.36 | 1.00 | 1.28 | `loop`, transistors started in lock |
| start error of the transistor run, ps |  | 2.24 | -0.86 | 1.89 | `loop`, transistors |
| output edges per reference period | 31 | 31 | 31 | 31 | `loop`, transistors |
| static phase error | ≤ 80 ps | 10.38 | 7.72 | 8.44 | `loop`, transistors |
| reference spur | ≤ -35 dBc | -36.66 | -42.61 | -38.90 | `loop`, transistors |
| period pattern within the reference period | ≤ 5 ps | 11.88 | 8.95 | 10.50 | `loop`, transistors |
| VREG excursion over the reference period, mV |  | 0.601 | 0.556 | 0.675 | `loop`, transistors |
| timeout pulses besides the mid-cycle clear | 0 | 0 | 0 | 0 | `loop`, transistors |
| clk_div rise after the detector event, line periods | ≥ 2 | 15.3 | 15.4 | 15.3 | `loop`, transistors |
| clear of phase_ok after the clk_div rise, line periods | ≥ 2 | 9.8 | 9.8 | 9.8 | `loop`, transistors |
| shortest fb phase in lock | ≥ 500 ps | 640.3 | 640.1 | 640.8 | `loop`, transistors |
| reference enable after the fb fall, smallest over the recorded windows, ps |  | 530.22 | 540.32 | 521.74 | `loop`, transistors |
| line bench against deck at the lock point | ±1 % | -1.10 | -0.90 | 0.03 | `loop`, transistors and line fit |
| power from 1.8 V, locked, clk_out unloaded | ≤ 9 mW | 3.00 | 2.29 | 3.75 | `loop`, transistors |
| model against transistors, 100 ps step | ≤ 20 % | 28.7 | 72.1 | 31.4 | `step`, model and transistors |
| corrections of the wrong sign after the step | 0 | 0 | 0 | 8 | `step`, transistors |
| g, smallest over the locking bands | ≥ 0.2 | 0.348 | 0.159 | 0.522 | `model`, fitted model |
| g, largest over the locking bands | ≤ 0.6 | 0.407 | 0.245 | 0.575 | `model`, fitted model |
| jitter, 10 kHz to 12.5 MHz (estimate) | ≤ 15 ps | 5.07 | 8.86 | 2.50 | `model`, noise budget |
| cold start, 4 % slow and fast at N = 28 and 31 | ≤ 40 us | 30.1 | 35.2 | 24.9 | `model`, fitted model and logic |
| relock after the reference stops low, N = 31 | ≤ 40 us | 32.3 | 37.5 | 29.7 | `model`, fitted model and logic |
| model's V_ctrl range from the pump's compliance, V |  | 0.136, 1.452 | 0.171, 1.311 | 0.117, 1.558 | `model`, fit |
| regulator PSRR at 1 MHz, line as load | ≥ 30 dB | 42.9 | 37.5 | 41.7 | `ldo`, schematic |
| regulator PSRR at 1 MHz, fixed 3.0, 1.3 and 0.3 mA | ≥ 30 dB | 41.5, 42.7, 43.2 | 31.9, 36.5, 38.1 | 40.6, 41.5, 42.1 | `ldo`, schematic, small-signal |
| regulator phase margin at 3.0, 1.3 and 0.3 mA, degrees |  | 54.1, 58.4, 48.9 | 61.7, 60.2, 48.4 | 53.5, 60.1, 53.5 | `ldo`, schematic, small-signal |
| shortest output phase across switchover | ≥ 500 ps | 630.9 | 625.3 | 634.7 | `outswitch`, schematic |
| divider count N, C = 4 to 7 at 1.0 GHz | 28 to 31 | 28, 31 | 28, 31 | 28, 31 | `divider`, schematic |
| divider power at 775 MHz | ≤ 130 uW | 121.9 | 112.8 | 137.6 | `divider`, schematic |
| window release margin, own edge to 300 ps late | ≥ 0 ps | 397.6 | 377.5 | 415.4 | `window`, schematic |
| mux output through close and release | ≥ 90 % | 94.0 | 94.2 | 94.2 | `window`, schematic |
| trickle step against I_cp/100, up and down | 0.7 to 1.4 | 1.02, 1.02 | 0.82, 0.94 | 1.17, 1.14 | `trickle`, schematic |
| VREF at -40 and 125 °C | 0.8 V ± 1.5 % | 0.7976, 0.7995 | 0.7984, 0.8001 | 0.7966, 0.7986 | `bias`, schematic |
| shortest fb phase, reference lost and returning, lock, 1.5 % slow, 0.3 % slow at N = 31 and 28 | ≥ 500 ps | 543.8 | 551.7 | 539.1 | `refloss`, schematic |
| longest fb gap, same cases | ≤ 8 ns | 6.13 | 7.94 | 4.67 | `refloss`, schematic |
| shortest fb phase, line 3 % and 3.1 % fast at N = 31 and 28 | ≥ 500 ps | 607.1 | 568.9 | 613.8 | `refloss_fast`, schematic |
| longest fb gap, same cases | ≤ 8 ns | 6.24 | 8.06 | 4.75 | `refloss_fast`, schematic |

The command benches print their CPU seconds. In that run `loop` took 2060,
2433 and 2208 s of CPU at tt, ss and ff, `step` 1921, 2245 and 1984 s, `model`
213 to 232 s with the fit taken from `loop`, and `logic` 501 s, and the job
took 80 minutes on 8 cores and 574 minutes of busy CPU against 45 and 200
(pending `cpu-budget`). The search chooses the band once and `LOCKED` never changes it, so a band taken
at one end of the temperature range may not reach N × 25 MHz at the other, since
the line's frequency floors at the low end of the control range. The loop then
loses `phase_ok`, and the sequencer goes back through `ACQUIRE` to `SEARCH`,
with `clk_out` on the 25 MHz reference until it locks again. The relock and
cold-start times come from the search window of counts 59 to 71, and a relock searches twice, because V_ctrl
is pumped down before `HOLD` (pending `hold-vctrl`).

## Tools

The project needs ngspice 45, OpenVAF, Icarus Verilog, Tcl 8.6 with tcllib, Python 3 with numpy (the noise budget; matplotlib for its plot only),
the SKY130 PDK under `$PDK_ROOT/sky130A`, and the sign-off command `signoff`.
`signoff run signoff/arete_tick.toml` runs every bench at the tt, ss and ff
corners and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which lists every row, part and fault not met or
built yet with its reason. `gnuplot` is used by `make plots` only.

| Command | What it runs |
|---|---|
| `make lock` | `loop` bench at tt |
| `make test` | measurement tests (`tests/all.tcl`) |
| `make bench-NAME CORNER=ss` | one bench at one corner |
| `make loop-tt` | `loop` at tt with reltol 1e-4 and 5 ps steps, at 1.8 and 1.71 V |
| `make loop-ff-hot-high` | `loop` at N = 28 with fast devices, 1.89 V and 125 °C |
| `make crossings` | the block benches at the crossings of process, supply, temperature and passives |
| `make crossings-cold` | `opening` and `loop` at ss, 1.71 V and -40 °C |
| `make signoff` | the whole sign-off, as CI |
| `make model` | the behavioural loop |
| `make plots` | the lock transient plot |

## Contents

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `arete_tick.spice` |
| `benches/` | ngspice decks of the block benches, and `loop.tcl` for `loop` and `step` |
| `tcl/` | edge, phase-error, drift and spur measurement, the block bench post scripts and the plot script |
| `model/` | behavioural model, its fit at a corner and its runs |
| `rtl/` | control logic in SystemVerilog |
| `noise/` | jitter budget from .noise and the line's impulse sensitivity |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | configurations of the runs at the crossings, kept out of CI |
| `tests/` | measurement tests, their inputs in `tests/cases/` |
| `doc/` | blocks, design review, design notes, model and measurement |

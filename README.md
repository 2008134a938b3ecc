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
the reference edge. The detector compares the two edges through a matched pair
of NAND gates beside the mux, and the pump trims the line delay until the ring's
own edge lands on the reference edge. The blocks, their ports and the signals
between them are in [doc/blocks.rst](doc/blocks.rst).

## Results

The figures below come from the whole `signoff run signoff/arete_tick.toml`
made by `.ci/run` in a clean clone, on the schematic (transistors, with junction areas and estimated wire loads),
at the corners tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff
(1.89 V, -40 °C, low R and C). No figure comes from the model or from an
extracted layout yet. Rows marked pending stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.45 V | ≤ 700 MHz | 446.8 | 325.9 | 644.7 | `line` | met |
| highest frequency, band 7 at 1.2 V | ≥ 775 MHz | 1022.6 | 844.4 | 1264.1 | `line` | met |
| smallest band overlap | ≥ 20 % | 59.5 | 48.3 | 66.2 | `line` | met |
| lock, drift over 10 locked cycles | ≤ 5 ps | 2.42 | 229.7 | 0.08 | `loop` | met at tt and ff, pending at ss |
| output edges per reference period | 31 | 31 | 31 | 31 | `loop` | met |
| static phase error, locked | ≤ 80 ps | 15.7 | 15.9 | 5.1 | `loop` | met |
| reference spur | ≤ -35 dBc | -25.6 | -22.3 | -27.4 | `loop` | pending |
| power from 1.8 V, locked | ≤ 9 mW | 1.31 | | | `loop` | met |
| static phase error, 10 mismatch samples | ≤ 80 ps | 37.0 worst | | | `pfdcp` | met |
| regulator PSRR at 1 MHz, line as load | ≥ 30 dB | 37.8 | 33.4 | 36.6 | `ldo` | met |
| shortest output phase across switchover | ≥ 500 ps | 638.5 | 632.4 | 634.4 | `outswitch` | met |
| divider count N, C = 4 to 7 at 1.0 GHz | 28 to 31 | 28 to 31 | 28 to 31 | 28 to 31 | `divider` | met |
| divider power at 775 MHz | ≤ 130 uW | 122.9 | 117.5 | 132.8 | `divider` | pending at ff |
| VREF at -40, 27 and 125 °C | 0.8 V ± 1.5 % | 0.7976 to 0.8010 | 0.7984 to 0.8017 | 0.7966 to 0.8002 | `bias` | met |
| shortest fb phase, reference lost and returning | ≥ 500 ps | 642.7 | 91.3 | 516.9 | `refloss` | pending at ss |
| longest gap between fb edges, same cases | ≤ 8 ns | 4.0 | 18.8 | 2.9 | `refloss` | pending at ss |
| timeouts with UP or DN left high | 0 | 0 | 0 | 0 | `refloss` | met |
| static phase error budget, 10 mismatch samples | ≤ 22 ps | 37.0 worst | | | `pfdcp` | pending |
| model agreement on a phase step | ≤ 20 % | | | | `step` | pending, no fitted model |
| jitter, 10 kHz to 12.5 MHz | ≤ 15 ps | | | | `model` | pending, not built |
| cold start and relock | ≤ 40 us | | | | `model` | pending, not built |
| logic bench, reset test and flow | | | | | `logic`, `flow` | pending, not built |

The loop starts from a realign with V_ctrl preset from its own line
measurement, and at tt it settles to a static error of about -15 ps (the
line's own edge early) with K_T = 452 ps/V at the lock point. The last
cycles at tt still carry a tail of about 0.2 ps a cycle, which the design
notes trace to the band plates. At ss it does not
settle within the run and swings by about ±150 ps with a period of about 15
reference cycles. The spur misses at every corner. Both are listed as pending.
Each transistor loop run takes 42 to 46 minutes of CPU on one core of this
machine (`cpu_s` of the `loop` bench), and the `step` bench 58 to 64 minutes, both
above the 30 minutes a corner after which the specification's two-run form
takes over. That form comes with the fitted model.

![lock transient at tt](plots/lock_transient.png)

The plot is made by `make plots` from the `loop` run at tt (`tcl/plot_lock.tcl`).

## Tools

The project needs ngspice 45, OpenVAF, Icarus Verilog, Tcl 8.6 with tcllib,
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
| `make signoff` | the whole sign-off, as CI |
| `make model` | the behavioural loop |
| `make plots` | the lock transient plot |

## Contents

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `arete_tick.spice` |
| `benches/` | ngspice decks of the block benches, and `loop.tcl` for `loop` and `step` |
| `tcl/` | edge, phase-error, drift and spur measurement, the block bench post scripts and the plot script |
| `model/` | behavioural line, divider, detector and pump |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs in `tests/cases/` |
| `doc/` | blocks, design review, design notes, model and measurement |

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

The figures below come from the whole run of `.ci/run` on a clean clone of
commit 718ba0f (SIGNOFF OPEN, exit 0). `loop` and `step` run at reltol 1e-3 at
tt and 1e-4 at ss and ff. The regulator rows come from `signoff sim` (outside
CI) of the regulator resized for loads of 0.3 to 3.0 mA. Block benches and the
closed loop are schematic runs (transistors, with junction areas and estimated
wire loads) at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff
(1.89 V, -40 °C, low R and C). The `loop` and `step` figures come from the
whole transistor deck started in lock (two-run form): the start level comes
from settled free runs of the same deck, the deck holds it three windows,
corrects it once and lets go, and four cycles roll before the ten recorded.
The `model` figures come from the behavioural model fitted at each corner by
the bench's own block simulations, with the control logic in Icarus for the
cold starts and relocks. No figure comes from an extracted layout. Rows marked
pending stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.45 V | ≤ 700 MHz | 439.4 | 320.8 | 633.4 | `line`, schematic | met |
| highest frequency, band 7 at 1.2 V | ≥ 775 MHz | 982.9 | 805.8 | 1220.4 | `line`, schematic | met |
| line period drift over 1 us | ≤ 0.2 ps | 0.069 | 0.556 | 0.0025 | `line`, schematic | pending at ss |
| headroom of band 7 at 1.2 V over 775 MHz | ≥ 8 % | 26.8 | 3.97 | 57.5 | `line`, schematic | pending at ss |
| headroom of 700 MHz over band 0 at 0.45 V | ≥ 8 % | 59.3 | 118.2 | 10.5 | `line`, schematic | met |
| band the search takes, N = 28 and N = 31 | 1 to 6 | 4, 5 | 7, 7 | 0, 2 | `line`, schematic | pending at ss, and N = 28 at ff |
| line current at the lock points, N = 28 and 31 | | 331, 355 uA | 271, 324 uA | 360, 369 uA | `line`, schematic | |
| lock, drift over 10 recorded cycles | ≤ 5 ps | 1.84 | 20.4 | 1.68 | `loop`, transistors started in lock | met at tt and ff, pending at ss |
| start error of the transistor run | | -12.1 | -50.5 | 0.7 | `loop`, transistors | |
| output edges per reference period | 31 | 31 | 31 | 31 | `loop`, transistors | met |
| static phase error | ≤ 80 ps | 3.93 | 0.10 | 4.50 | `loop`, transistors | met |
| reference spur | ≤ -35 dBc | -41.6 | -41.8 | -40.3 | `loop`, transistors | met |
| period pattern within the reference period | ≤ 5 ps | 5.06 | 2.00 | 3.65 | `loop`, transistors | pending at tt |
| timeout pulses besides the mid-cycle clear | 0 | 0 | 0 | 0 | `loop`, transistors | met |
| clk_div rise after the detector event, line periods | ≥ 2 | 15.3 | 15.4 | 15.3 | `loop`, transistors | met |
| clear of phase_ok after the clk_div rise, line periods | ≥ 2 | 9.9 | 9.9 | 9.9 | `loop`, transistors | met |
| shortest fb phase in lock | ≥ 500 ps | 640.0 | 640.0 | 641.1 | `loop`, transistors | met |
| line bench against deck at the lock point | ±1 % | -0.82 | -0.15 | -0.03 | `loop`, transistors and line fit | met |
| power from 1.8 V, locked | ≤ 9 mW | 1.28 | 1.17 | 1.66 | `loop`, transistors | met |
| model against transistors, 100 ps step | ≤ 20 % | 16.7 | 79.7 | 23.1 | `step`, model and transistors | pending at ss and ff |
| corrections of the wrong sign after the step | 0 | 0 | 0 | 0 | `step`, transistors | met |
| g, smallest over the locking bands | ≥ 0.2 | 0.288 | 0.178 | 0.483 | `model`, fitted model | pending at ss |
| g, largest over the locking bands | ≤ 0.6 | 0.413 | 0.250 | 0.561 | `model`, fitted model | met |
| jitter, 10 kHz to 12.5 MHz (estimate) | ≤ 15 ps | 3.90 | 6.79 | 3.22 | `model`, noise budget | met |
| cold start, 4 % slow and fast at N = 28 and 31 | ≤ 40 us | 27.5 | 35.7 | 24.9 | `model`, fitted model and logic | met |
| relock after the reference stops low, N = 31 | ≤ 40 us | 29.7 | 36.1 | 23.3 | `model`, fitted model and logic | met |
| logic bench failures, cases, unknowns after reset | 0, ≥ 5, 0 | 0, 19, 0 | | | `logic`, Icarus and model | met |
| static phase error, 10 mismatch samples | ≤ 80 ps, 22 ps budget | 37.5 worst | | | `pfdcp`, schematic | met, budget pending |
| regulator PSRR at 1 MHz, line as load | ≥ 30 dB | 43.5 | 37.9 | 42.2 | `ldo`, schematic | met |
| regulator PSRR at 1 MHz, fixed 3.0 mA load | ≥ 30 dB | 41.5 | 31.9 | 40.6 | `ldo`, schematic, small-signal | met |
| regulator PSRR at 1 MHz, fixed 1.3 mA load, the scaled line's largest current at lock | ≥ 30 dB | 42.7 | 36.5 | 41.5 | `ldo`, schematic, small-signal | met |
| regulator PSRR at 1 MHz, fixed 0.3 mA load | ≥ 30 dB | 43.2 | 38.1 | 42.1 | `ldo`, schematic, small-signal | met |
| regulator phase margin at 3.0, 1.3 and 0.3 mA, degrees | ≥ 45 | 54.1, 58.4, 48.9 | 61.7, 60.2, 48.4 | 53.5, 60.1, 53.5 | `ldo`, schematic, small-signal | |
| VREG at 3.0, 1.3 and 0.3 mA, V | 1.57 to 1.63 | 1.602, 1.605, 1.611 | 1.598, 1.603, 1.610 | 1.595, 1.598, 1.603 | `ldo`, schematic | |
| shortest output phase across switchover | ≥ 500 ps | 642.6 | 636.8 | 640.5 | `outswitch`, schematic | met |
| output gap with the reference stopped | ≤ 130 ns | 119.9 | 119.8 | 119.9 | `outswitch`, schematic | met |
| divider count N, C = 4 to 7 at 1.0 GHz | 28 to 31 | 28 to 31 | 28 to 31 | 28 to 31 | `divider`, schematic | met |
| divider power at 775 MHz | ≤ 130 uW | 115.2 | 105.8 | 128.4 | `divider`, schematic | met |
| timeout in line periods | | 3.69 | 5.00 | 2.65 | `divider`, schematic | |
| window release margin, own edge to 300 ps late | ≥ 0 ps | 129.9 | 113.4 | 128.8 | `window`, schematic | met |
| mux output through close and release | ≥ 90 % | 95.1 | 95.1 | 95.1 | `window`, schematic | met |
| trickle step against I_cp/100 | 0.7 to 1.4 | 1.02, 1.02 | 0.82, 0.94 | 1.17, 1.14 | `trickle`, schematic | met |
| VREF at -40, 27 and 125 °C | 0.8 V ± 1.5 % | 0.7976 to 0.8010 | 0.7984 to 0.8017 | 0.7966 to 0.8002 | `bias`, schematic | met |
| shortest fb phase, reference lost and returning, lock, 1.5 % slow and 0.3 % slow at N = 31 and 28 | ≥ 500 ps | 586.3 | 594.7 | 476.1 | `refloss`, schematic | pending at ff |
| longest fb gap, same cases | ≤ 8 ns | 6.17 | 8.03 | 4.64 | `refloss`, schematic | pending at ss |
| timeouts that end with the pump on, same cases | 0 | 0 | 0 | 0 | `refloss`, schematic | met |
| shortest fb phase, line 3 % and 3.1 % fast at N = 31 and 28 | ≥ 500 ps | 614.3 | 613.1 | 618.1 | `refloss_fast`, schematic | met |
| longest fb gap, same cases | ≤ 8 ns | 6.26 | 8.09 | 4.71 | `refloss_fast`, schematic | pending at ss |
| timeouts that end with the pump on, same cases | 0 | 0 | 0 | 0 | `refloss_fast`, schematic | met |

The command benches print their CPU seconds. In that run `loop` took 1275,
1365 and 1566 s at tt, ss and ff, `step` 1391, 1484 and 1826 s, `model` 255 to
306 s and `logic` 442 s. The job took 50.9 minutes on 8 cores and 366 minutes
of busy CPU, against 45 and 200 (pending `cpu-budget`); the same `loop` deck at
tt took 944 s in an earlier run, so the machine's speed moves these times by
about a third. At ss the line's period at a fixed V_ctrl still lengthens by
about 3 ps over the first microsecond in band 7, and the loop follows it
through the recorded cycles; the design notes give the details.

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
| `tests/` | measurement tests, their inputs in `tests/cases/` |
| `doc/` | blocks, design review, design notes, model and measurement |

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

RESULTS_TABLE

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
| `tcl/` | edge, phase-error, drift and spur measurement, and the plot script |
| `model/` | behavioural line, divider, detector and pump |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs in `tests/cases/` |
| `doc/` | blocks, design review, design notes, model and measurement |

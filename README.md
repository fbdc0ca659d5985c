# BADRO

BADRO is a 32.768 kHz relaxation-oscillator hard macro on IHP SG13G2 for a microcontroller's
wake-up timer. It runs from 1.08 to 1.32 V over -20 to 85 C on about a third of a microamp,
with a power-down pin, a 6-bit capacitor trim and a clock-valid flag eight cycles after enable.

```
 pd ──┬──────────────┬───────────────┬──────────────────┬─────────────────────┐
      │              │               │                  │                     │
 ┌────▼─────┐ vbp ┌──▼──────────┐ iramp ┌────────────┐ ramp A ┌────────┐ sa ┌──▼───────┐
 │ bias     ├──┬─►│ mirror      ├───┬──►│ ramp A     ├───────►│ comp A ├───►│ latch    ├─► clk
 │ beta-    │  │  │ cascode,    │   │   │ C, trim,   │        └────────┘    │ SR bit,  │
 │ multiplier│ │  │ Rth         │   │   │ switches   │  ┌─────────────┐     │ vdd_sw,  │
 │ start-up │  │  └──────┬──────┘   │   └────────────┘  │             │ sb  │ clamps   │
 │ bias_ok  │  │         │ vth      └──►┌────────────┐ ramp B ┌────────┐──►│          ├─► clk_ok
 └────┬─────┘  │         └──────────────┤ ramp B     ├───────►│ comp B │   └──┬───┬───┘
      │        └──► comparator tails     └────────────┘        └────────┘      │   │
      └──► bias_ok ─────────────────────────────────► rst = pd or not bias_ok ─┘   │
                                       trim0..5 ──► ramp A, B      badro_ctl ◄──────┘
                                                                   (counter on vdd_sw)
```

One reference current charges the active ramp capacitor, and the same current in Rth sets the
threshold, so the half period is C times Rth plus the comparator delay and the bias current
cancels. The latch swaps the capacitors at each threshold crossing; clk is its bit.

## Ports

The macro is the subcircuit badro in spice/badro.spice.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| pd | in | 1: power-down, every current off, both caps discharged, clk and clk_ok low, counter in reset |
| trim0 to trim5 | in | static trim code k, binary, 0 gives the shortest period; code 24 gives 32.768 kHz at typical |
| clk | out | 32.768 kHz after trim, 45 to 55% duty, drives 50 fF |
| clk_ok | out | 1 from the eighth rising clk edge after enable; drives 50 fF |

pd must be held at 1 until VDD is within 1.08 to 1.32 V. The macro's bias_ok senses the bias
current, not the supply, so on a slow supply ramp with pd at 0 the count of eight edges is
exact but clk_ok can rise before the supply is in range.

After pd falls, the bias starts and bias_ok rises once its current has settled; until then rst
holds the latch, the counter, clk and both caps. The first rising clk edge comes half a period
after that release.

## Results

Every figure below is from ngspice on the schematic (no block is drawn yet), from
`signoff run signoff/badro.toml` on 2026-12-25, at the corner named. The full table, with every
corner, is build/signoff/badro/spec/table.md after a run.

RESULTS_TABLE

What is not met or not built yet is in signoff/pending, which CI prints.

## Departures from the plan

- The comparator tail is 60 nA, not 40, for a 0.38 us delay. Its second stage conducts only
  after a trip, so the quiet current of a comparator stays at 59 nA.
- The ramp current is steered by stacked NMOS switches, not a PMOS: a PMOS switch would need
  its |Vgs| above the ramp and would take the mirror out of saturation at fast, 85 C.
- The mirror has a port hold (driven by rst) that sinks the ramp current while both caps are
  held discharged; the latch has ports rst, ctl_clk, ok_raw and clk_ok for the counter and
  the always-on output drivers.
- Rth is 97% rppd and 3% rhigh (+95 ppm/K in all).

## Use

The project needs `signoff`, the sign-off command installed on this machine, and ngspice,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff
run` is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

- `make typical` runs the main job: the whole circuit at typical, printing its frequency and
  supply current, and writing the waveform plot doc/waveform.png.
- `make check` runs the tests: it builds the counter netlist and the ramp netlist from source,
  runs the Python tests, then `signoff run signoff/badro.toml` whole, and prints
  signoff/pending. This is what `.ci/run` calls.
- `make tables` remakes the sizing tables in tables/ and doc/gmid_ic.png.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; badro_ramp.spice is typed out by scripts/gen_ramp.py |
| rtl/ | badro_ctl.sv, the start-up counter |
| benches/ | ngspice decks and the command benches (trim, tune, drift) with their measurements |
| tables/ | gm/ID, EKV specific current and comparator delay from ngspice sweeps, with their scripts |
| model/ | the trim computation and its design constants |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design review, design failures, sizing, plots |
| tests/ | pytest tests, planted faults |

## Bench run times

BENCH_TIMES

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
| trim0 to trim5 | in | static trim code k, binary, 0 gives the shortest period; the nominal code 24 gives 32.94 kHz at typical |
| clk | out | 32.768 kHz after trim, 45 to 55% duty, drives 50 fF |
| clk_ok | out | 1 from the eighth rising clk edge after enable; drives 50 fF |

pd must be held at 1 until VDD is within 1.08 to 1.32 V. The macro's bias_ok senses the bias
current, not the supply, so on a slow supply ramp with pd at 0 the count of eight edges is
exact but clk_ok can rise before the supply is in range.

After pd falls, the bias starts and bias_ok rises once its current has settled; until then rst
holds the latch, the counter, clk and both caps. The first rising clk edge comes half a period
after that release.

## Results

Every figure below is from ngspice on the schematic (no block is drawn yet), from one run of
`.ci/run` (`signoff run signoff/badro.toml`, whole) on 2026-12-25, at the corner named. The full
table, with every corner, is build/signoff/badro/spec/table.md after a run. The waveform plot,
doc/waveform.png, is from `make typical` (tt, schematic, same day).

![ramps, threshold and clk at typical](doc/waveform.png)

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| freq_typ: frequency at code 24 | 31.785 to 33.751 kHz | 32.94 kHz | tt | met |
| freq_reach: frequency at code 24 | 26.214 to 43.691 kHz | 27.04 to 40.46 kHz | slow, fast | met |
| trim_error: after the one-shot trim at 27 C, 1.2 V | at most 1% | 0.36% (codes 25, 5, 52) | tt | met |
| trim_span: T(63)/T(0) | at least 1.6667 | 1.707 | fast | met |
| trim_step: largest step between adjacent codes | at most 1.2% | 1.323% (1.116% at tt, 1.113% at slow) | fast | missed, pending |
| drift: trimmed code over -20 to 85 C and 1.08 to 1.32 V | at most 4% | 0.92% | fast, 85 C, 1.08 V | met |
| idd_active | at most 0.8 uA | 0.342 uA | tt | met |
| idd_active_stretch | at most 0.4 uA | 0.342 uA | tt | met |
| idd_pd, counter included | at most 20 nA | 8.0 nA | fast | met |
| wake_time: enable to clk_ok | at most 400 us | 315 us (195 us at fast) | slow | met |
| wake_first: first period after clk_ok | at most 2% | 0.003% | tt | met |
| wake_count: rising edges up to clk_ok | exactly 8 | 8 | every corner | met |
| duty | 45 to 55% | 49.996 to 49.998% | every corner | met |
| duty_mismatch, 30 fixed-seed samples | 45 to 55% | 49.47 to 50.54% | tt | met |
| startup: reference to 5% of its current | at most 100 us | 7.1 us | slow | met |
| wake_ramp_count (own row): 1 ms supply ramp, pd low | exactly 8 | 8 | every corner | met |
| wake_pulse_count (own row): pd pulsed while clk is high | exactly 8 | 8 | every corner | met |
| comp_delay (own row) | at most 0.4 us | 0.382 us | tt | met |
| model_match, jitter, logic_bench, flow rows | | not built | | pending |

Other figures of the same run: the unit mirror devices keep 0.134 V (slow) to 0.35 V (fast) of
drain-source voltage against a Vdsat of 0.13 to 0.17 V; the threshold is 0.179 V at slow and
0.54 V at fast; T(24)/T(0) is 1.27 and T(63)/T(24) 1.34 at every corner.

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

CPU time of one run of each bench in the same `.ci/run` (8 cores, 2026-12-25). A whole-circuit
transient costs about 0.45 s of CPU per simulated microsecond with the tolerances that the
configuration sets (doc/failures.md says why).

| bench | simulated | CPU time a run | runs in CI |
|---|---|---|---|
| osc, current, duty, pd | 170 to 260 us | 1.2 to 2.9 min | 3, 1, 33, 1 |
| trim (two simulations) | 2 x 170 us | 2.3 to 2.8 min | 3 |
| drift (three simulations) | 3 x 170 us | 3.8 to 6.4 min | 18 |
| tune | 1.13 ms | about 11 min | 3 |
| wake | 540 us | about 4 to 5 min | 3 |
| wake_pulse (two simulations) | 200 us + 680 us | about 10 min | 3 |
| wake_ramp | 1.45 ms | about 12 to 16 min | 3 |
| startup (bias alone), comp (comparator alone) | 1.2 ms, 140 us | seconds | 3 each |

The whole `.ci/run` took 39 minutes of wall time and 4.5 hours of CPU.

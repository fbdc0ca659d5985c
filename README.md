# BADRO

BADRO is a 32.768 kHz relaxation-oscillator hard macro on IHP SG13G2 for a microcontroller's
wake-up timer. It runs from 1.08 to 1.32 V over -20 to 85 C on 0.38 uA at typical (0.31 to
0.89 uA over the corners), with a power-down pin, a 6-bit capacitor trim and a clock-valid flag
eight cycles after enable. Every analog block (bias, mirror, the two ramps, the two comparators
and the latch) is drawn, and every whole-circuit bench simulates their extraction; the counter
is routed by the OpenROAD flow, and the top cell that places them all is not drawn yet.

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
cancels. The latch swaps the capacitors at each threshold crossing; clk is its bit. Each
comparator sleeps while its ramp is held discharged (its port idle is that ramp's dis from the
latch), so only the comparator that watches the charging ramp draws its tail.

## Ports

The macro is the subcircuit badro in spice/badro.spice.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| pd | in | 1: power-down, every current off, both caps discharged, clk and clk_ok low, counter in reset |
| trim0 to trim5 | in | trim code k, binary, 0 gives the shortest period; the nominal code 26 gives 32.75 kHz at typical. Static: set while pd is high, not changed while running |
| clk | out | 32.768 kHz after trim, 45 to 55% duty, drives 50 fF |
| clk_ok | out | 1 from the eighth rising clk edge after enable; drives 50 fF |

pd must be held at 1 until VDD is within 1.08 to 1.32 V. The macro's bias_ok senses the bias
current, not the supply, so on a slow supply ramp with pd at 0 the count of eight edges is
exact but clk_ok can rise before the supply is in range.

After pd falls, the bias starts and bias_ok rises once its current has settled; until then rst
holds the latch, the counter, clk and both caps. The first rising clk edge comes half a period
after that release.

## Results

Every figure below is from the corner named (ngspice, or Icarus and OpenROAD for the
counter), from one run of `.ci/run` on a clean clone on 2026-12-25 (`signoff run` on
signoff/badro.toml, signoff/bias.toml and signoff/comp.toml, whole), unless the row names
another run. In every whole-circuit bench the
bias and both comparators are the drawn cells, extracted with their wiring capacitance; the
mirror, ramps, latch and counter are schematics, and the nets between blocks carry estimated
wire loads (spice/badro.spice). "Extracted core" below means that netlist; "schematic" means a
block bench on schematics only. signoff's own table calls every whole-circuit figure "on the
schematic" because not every cell is drawn yet. The full table is
build/signoff/badro/spec/table.md after a run; doc/crossings.md gives the blocks at the
crossing corners.

![ramps, threshold and clk at typical](doc/waveform.png)

The waveform plot is from `make typical` (tt, code 23, bias and comparators extracted,
2026-12-25), which also gives 32.687 kHz and 0.385 uA.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| freq_typ: frequency at code 23 | 31.785 to 33.751 kHz | 32.69 kHz | tt | extracted core | met |
| freq_reach: frequency at code 23 | 26.214 to 43.691 kHz | 27.04 to 40.22 kHz | slow, fast | extracted core | met |
| trim_error: after the one-shot trim at 27 C, 1.2 V | at most 1% | 0.25% (codes 23, 3, 50 at tt, slow, fast) | tt | extracted core | met |
| trim_span: T(63)/T(0) | at least 1.6667 | 1.6907 | fast | extracted core | met |
| trim_step: largest step between adjacent codes | at most 1.2% | 1.087% | slow | extracted core | met |
| drift: trimmed code over -20 to 85 C and 1.08 to 1.32 V | at most 4% | 0.61% | fast, 85 C, 1.08 V | extracted core | met |
| idd_active | at most 0.8 uA | 0.385 uA | tt | extracted core | met |
| idd_active_stretch | at most 0.4 uA | 0.385 uA | tt | extracted core | met |
| idd_pd, counter included | at most 20 nA | 6.7 nA | fast | extracted core | met |
| wake_time: enable to clk_ok | at most 400 us | 315 us (196 us at fast) | slow | extracted core | met |
| wake_first: first period after clk_ok | at most 2% | 0.0005% | fast | extracted core | met |
| wake_count: rising edges up to clk_ok | exactly 8 | 8 | every corner | extracted core | met |
| duty | 45 to 55% | 49.986 to 50.000% | every corner | extracted core | met |
| duty_mismatch, 30 fixed-seed samples | 45 to 55% | 49.67 to 50.30% | tt | extracted core | met |
| startup: reference to 5% of its current | at most 100 us | 7.6 us | slow | extracted bias | met |
| wake_ramp_count (own row): 1 ms supply ramp, pd low | exactly 8 | 8 | every corner | extracted core | met |
| wake_pulse_count (own row): pd pulsed while clk is high | exactly 8 | 8 | every corner | extracted core | met |
| comp_delay (own row), at the corner's bias, threshold and slope | at most 0.4 us | 0.396 us (0.335 us on the schematic) | tt | extracted comparator | met |
| threshold_ratio (own row): Rth Ith/Iramp, 30 samples | sigma/mean at most 1% | 0.56% | tt | extracted bias, schematic mirror | met |
| comp_offset (own row), 30 samples | sigma at most 1.5 mV | 1.506 mV (1.399 mV on the schematic) | tt | extracted comparator | missed, pending |
| mirror_unit_margin (own row): Vsd above Vdsat | at least 50 mV | 57.7 mV | slow | extracted core | met |
| mirror_cascode_margin (own row) | at least 0 | 35.3 mV | fast, 1.08 V | extracted core | met |
| vdd_sw_droop (own row): dip through a clk edge | at most 10% of VDD | 7.6% | fast | extracted core | met |
| vbp_dip (own row): vbp at a comparator trip | at most 5 mV | 0.56 mV | fast | extracted core | met |
| idd_range (own row): active current | at most 1 uA | 0.928 uA | fast | extracted core | met |
| model_match: model period against the whole circuit at code 23 | at most 2% | 0.25% | slow | model from extracted blocks, against the extracted core | met |
| jitter (stretch): cycle jitter, an estimate from .noise | at most 0.1% | 0.173% (0.144% at tt, 0.094% at fast) | slow | model | missed, pending |
| logic_bench: counter testbench and reset test failures | 0 | 0 | RTL and gates | Icarus | met |
| flow_violations: routed counter, DRC, antenna and electrical | 0 | 0 | slow and fast | OpenROAD | met |
| flow_setup: worst setup slack, 5% derate | at least 0 | 12499.6 ns (rst recovery) | slow | routed counter | met |
| flow_hold: worst hold slack, 5% derate | at least 0 | 0.190 ns | fast | routed counter | met |

What is not met or not built yet is in signoff/pending, which CI prints. doc/datasheet.md is
the integrator's view: ports, the electrical table and the main curves.

### Period model

model/badro.py states the period as T = 2 (t_ramp + t_leak + td_comp + td_latch), where t_ramp
is the integral of C(v) dv / Iramp(v) from 0 to Vth = Rth Ith. The command bench
benches/model.py fills it at the corner from block simulations on the same netlists as the
whole circuit: the reference and mirror with the ramp output held at each level and a copy of
Rth (Vth, Rth, Ith, Iramp(v)), ramp blocks at code 23 and code 0 driven to vth with their
comparators (C(v), the unit ratio), a ramp held at half of vth and an idle side (leakage), and
the bias, mirror, ramps, comparators and latch from release to B's first trip (td). It then runs
the whole circuit at code 23 and prints the period error and each term's share.

| corner | model | whole circuit | error | plates | parasitic C | comparator | leakage | latch |
|---|---|---|---|---|---|---|---|---|
| tt | 30.527 us | 30.595 us | 0.22% | 94.54% | 2.81% | 2.59% | 0.03% | 0.008% |
| slow | 36.891 us | 36.985 us | 0.25% | 94.82% | 3.02% | 2.13% | 0.02% | 0.010% |
| fast | 24.807 us | 24.864 us | 0.23% | 94.56% | 3.08% | 2.09% | 0.27% | 0.008% |

The figures are from the model bench in the `.ci/run` of 2026-12-25. The model comes out 0.22
to 0.25% short at every corner, and doc/model_budget.png plots the terms. The trim's constants in
model/design.py are the model's own figures at tt: a unit ratio of 0.011339 and a delay of
0.3966 us.

The cycle jitter is an estimate from .noise and never a transient result, because ngspice's
devices are silent in a transient. The input-referred noise at the comparator's decision
(its own, the mirror's and Rth's at vth, and the reference's share above 1/t_ramp, where the
ramp no longer cancels it) is integrated up to 1/(2 td), the ramp current's own noise is
integrated over the ramp, and kT/C is left at discharge. Their sum over the ramp's slope gives
one crossing, and a period holds two. The kit's rppd and rhigh make 4kTR in .noise:
benches/resistor_noise.sp puts each beside a plain resistor and gives a ratio of 1.000 at tt,
slow and fast (`signoff sim benches/datasheet.toml resistor_noise`, 2026-12-25). The estimate misses the 0.1%
stretch goal at tt and slow; doc/failures.md records a filter cap on vth that met it and why it
was not kept.

### Supply current over the range

`signoff sim signoff/badro.toml current --corner tt,slow,fast --at temp=-20,27,85 --at
vdd=1.08,1.32` (extracted core, 2026-12-25), one period at the nominal code, in uA. The corner's
own row (idd_range, at most 1 uA) is judged at its own temperature and supply.

| corner | -20 C, 1.08 V | -20 C, 1.32 V | 27 C, 1.08 V | 27 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | 0.320 | 0.351 | 0.369 | 0.401 | 0.516 | 0.556 |
| slow (ss, wcs) | 0.312 | 0.345 | 0.330 | 0.360 | 0.406 | 0.438 |
| fast (ff, bcs) | 0.415 | 0.457 | 0.508 | 0.555 | 0.851 | 0.928 |

The comparators' tails and the PTAT reference make up most of the rise when hot; at fast,
85 C the two comparators draw 0.32 uA of the 0.93 uA (2 x 162 nA from benches/comp.sp in the
same `.ci/run`, extracted).

### Mismatch

- Threshold over ramp current (benches/mirror.sp, bias and mirror alone, 30 fixed-seed samples,
  tt): 0.56% sigma over mean, against 1%.
- Comparator input offset (benches/comp_offset.sp, bias, mirror and one comparator, 30
  samples, tt): 1.506 mV sigma on the drawn comparator, against 1.5 mV, so the row is pending
  (doc/failures.md). The schematic gave 1.399 mV with other draws.
- One-shot trim at the slow corner (ss, worst-case passives, trimmed at 27 C and 1.2 V) under
  10 fixed-seed samples, `make trim-mismatch` (bias and comparators extracted, 2026-12-25): every sample trimmed within
  1%. The worst error is 0.529% (sample 1, code 4); the codes chosen are 1 to 4 (nominal
  run 3), and the untrimmed frequency spans 26.51 to 27.22 kHz. Sample 5 needs code 1, so at
  slow a draw little beyond these uses the last of the trim's reach.

### Drawn cells

| cell | size | area | devices | parasitic C | DRC | LVS | its own row, extracted | configuration |
|---|---|---|---|---|---|---|---|---|
| badro_bias | 37.2 x 61.2 um | 2276 um2 | 59 | 229 fF | 0 errors | match | startup | signoff/bias.toml |
| badro_mirror | 82.7 x 126.3 um | 10451 um2 | 33 | 911 fF | 0 errors | match | threshold_ratio, 30 samples | signoff/mirror.toml |
| badro_ramp (used twice) | 52.9 x 131.3 um | 6945 um2 | 130 | 953 fF | 0 errors | match | ramp_step | signoff/ramp.toml |
| badro_comp (used twice) | 60.6 x 39.6 um | 2402 um2 | 91 | 237 fF | 0 errors | match | comp_delay | signoff/comp.toml |
| badro_latch | 35.6 x 33.9 um | 1208 um2 | 46 | 110 fF | 0 errors | match | vdd_sw_droop | signoff/latch.toml |

Sizes and areas are the drawn cells' bounding boxes (`make layout`); devices and parasitic
capacitance are counted in signoff's extraction of each cell (Magic, capacitance only, run of
`make datasheet` on 2026-12-26). Each cell is drawn by a script of its own in layout/
(draw_bias.py, draw_mirror.py, draw_ramp.py, draw_comp.py, draw_latch.py) from the kit's PCells,
with hand-placed rows and straight wires from one shared module, layout/drawing.py; there is no
router. The figures of each cell's own row are in the Results table.

- Bias: the 1:8 pair is a common centroid between dummies, and the rhigh string has dummies.
- Mirror: the Ith and Iramp units are interdigitated between dummies, and Rth's rppd segments
  (bent PCells) lie between dummy strips, under a 0.3 pF filter cap on vth and beside the
  cascode diode along the top.
- Ramp: C0 and the 63 unit caps, units in 2 x 2 blocks over one thick-oxide switch each (bits 0
  and 1 a block each), every bit's blocks in common centroid about the array's centre, a ring
  of dummies, 1.8 um between plates.
- Comparator: pair (ABBAABBA) and load (ABBA) between dummies, vbp between two VDD tracks.
- Latch: the SR bit and counter clock gate on vdd_sw, the always-on reset, dis gates and output
  drivers, the vdd_sw header and its decap.

![badro_bias](doc/layout_bias.png) ![badro_comp](doc/layout_comp.png) ![badro_latch](doc/layout_latch.png)

![badro_mirror](doc/layout_mirror.png) ![badro_ramp](doc/layout_ramp.png)

## Departures from the plan

- The comparator's tail is a copy of a local line of its own, not 40 nA from vbp: the plan's
  tail gave 0.42 to 0.59 us of delay at its corner's own bias. The output chain and the
  second-stage load run from local lines too, so a trip no longer kicks vbp. Each comparator
  has a port idle, its ramp's dis: while that ramp is held discharged the tail is cut and the
  output held low, so each comparator runs half of the time and its tail carries twice the
  current for the same mean supply current. A comparator draws CIFIG_COMP_I nA at tt, slow and
  fast over a period (benches/comp.sp in `signoff run signoff/comp.toml`, extracted,
  2026-12-26), against 60 nA in the plan.
- The comparator's pair is four fingers of 3/4 um a side (48 um2) and its load two fingers of
  0.4/17 um a side, written finger by finger in the schematic as drawn, so that the schematic
  takes the same mismatch draws as the layout.
- The mirror's units are 2.2/24 um, with weak-inversion cascodes whose bulk is on their source,
  for matching and for headroom when cold. A 0.3 pF cap_cmim filters vth; it settles while rst
  holds, so the first period after release keeps its accuracy.
- Rth's rppd segments are the kit's bent PCells: straight bars made a hundred floating body
  nodes in the extraction (doc/failures.md).
- The trim switches are thick-oxide sg13_hv_nmos. The drawn ramp groups its unit caps in 2 x 2
  blocks over one switch each, 17 switches a ramp where one a unit cost the whole circuit 38%
  more CPU; bits 0 and 1 have a block each.
- The ramp current is steered by stacked NMOS switches, not a PMOS: a PMOS switch would need
  its |Vgs| above the ramp and would take the mirror out of saturation at fast, 85 C.
- The mirror has a port hold (driven by rst) that sinks the ramp current while both caps are
  held discharged; the latch has ports rst, ctl_clk, ok_raw and clk_ok for the counter and
  the always-on output drivers.
- Rth is 97% rppd and 3% rhigh (+95 ppm/K in all).
- The osc bench reads the mirror's Vdsat from replica devices held at the extracted mirror's
  node voltages by ideal sources, because extraction renumbers the mirror's own devices.
- Every run uses reltol 5e-5, not 1e-4: 1e-4 stopped with 'timestep too small' at regenerative
  edges in about one mismatch run in ten (doc/failures.md).

## Use

On a fresh machine with the tools below, these two commands do all the set-up themselves (the
Python environments under build/, the counter and ramp netlists, the drawn cells):

    make typical     # the main job: the whole circuit at typical
    .ci/run          # the tests: everything that CI runs

`make typical` prints the frequency (32.75 kHz) and the supply current (0.384 uA) of the whole
circuit at tt on every analog block extracted, and writes the waveform plot doc/waveform.png; it
took 2 min 52 s of wall time and 4.4 min of CPU on a fresh clone with an empty HOME
(2026-12-26). signoff's lines there say "on the schematic" and "Not a sign-off" because `signoff
sim` is not a sign-off and the benches' drive buffers (sg13g2_buf_1) have no layout in the
configuration.

The project needs `signoff`, the sign-off command installed on this machine, and ngspice,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenSTA, OpenROAD-flow-scripts in
`$FLOW_HOME` (whose scripts need PyYAML in `$PYTHON_EXE`), `$PYTHON_EXE` with KLayout's Python
module, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

- `make check` is what `.ci/run` calls after installing: it builds the counter netlist and the
  ramp netlist from source, runs the Python tests, draws the five analog cells (`make layout`),
  then `signoff run` whole on signoff/badro.toml (the macro) and on signoff/bias.toml,
  mirror.toml, ramp.toml, comp.toml and latch.toml (the drawn cells: DRC, LVS and their own row
  extracted), and prints signoff/pending.
- `make layout` writes the GDS of the drawn cells under build/layout/, and `make layout-plot`
  remakes their plots doc/layout_*.png.
- `make crossings` runs each block's shortest bench at the crossing corners of
  benches/crossings.toml (doc/crossings.md), and `make trim-mismatch` the one-shot trim at slow
  and fast under 30 fixed-seed samples each. Neither is part of CI.
- `make tables` remakes the sizing tables in tables/ and doc/gmid_ic.png.
- `make logic` runs the counter's testbench and reset test (benches/badro_ctl_tb.sv,
  benches/badro_ctl_reset_tb.sv) under Icarus Verilog on the RTL and on the gates of the netlist
  that the transistor benches simulate, and prints the failures.
- `make flow` runs the counter through the stock OpenROAD-flow-scripts in `$FLOW_HOME`
  (platform ihp-sg13g2) into build/flow and prints the routing, antenna and electrical
  violations and the worst setup and hold slack at slow and fast with a 5% derate. signoff runs
  the same script as the bench flow.
- `make datasheet` runs the datasheet's sweeps (benches/datasheet.toml and the model at the
  three corners) into build/datasheet and remakes the curves in doc/. It takes about
  CIFIG_DS_CPU of CPU and is not part of CI.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block; badro_ramp.spice is typed out by scripts/gen_ramp.py |
| rtl/ | badro_ctl.sv, the start-up counter |
| flow/ | the counter's OpenROAD flow settings, SDC, power grid, tracks and timing script |
| benches/ | ngspice decks, the command benches (trim, tune, drift, model, logic, flow) with their measurements, the counter's SystemVerilog testbenches, and the datasheet's and crossings' configurations |
| tables/ | gm/ID, EKV specific current and comparator delay from ngspice sweeps, with their scripts |
| model/ | the period and jitter model, the trim computation and its design constants |
| signoff/ | the macro's configuration, one for each drawn cell, the locked limits (a copy) and the pending list |
| layout/ | one drawing script a cell (draw_bias.py, draw_mirror.py, draw_ramp.py, draw_comp.py, draw_latch.py), the placement and straight-wire helpers that they share (drawing.py), and the plot script |
| doc/ | datasheet, design review, design failures, sizing, crossing corners, plots |
| tests/ | pytest tests, planted faults |

## Bench run times

Time of one run of each bench in the `.ci/run` of 2026-12-25 on 8 cores, from its run folder
(one ngspice thread a run, so close to its CPU time). A whole-circuit transient costs about
0.5 s per simulated microsecond with the tolerances that the configuration sets.

| bench | simulated | time a run | runs in CI |
|---|---|---|---|
| osc, pd | 170 us | 0.9 to 1.6 min | 4, 1 |
| current, duty: up to the second rising edge of clk | 50 to 80 us | 0.5 to 0.7 min | 3, 33 |
| trim (two simulations) | up to the second rising edge | 1.1 to 1.2 min | 3 |
| drift (three simulations) | up to the second rising edge | 1.6 to 2.0 min | 18 |
| tune | about 1.1 ms | 7.9 to 11.0 min | 3 |
| wake | 540 us | 3.5 to 4.8 min | 3 |
| wake_pulse (two simulations) | 90 us + 560 us | 4.2 to 6.0 min | 3 |
| wake_ramp | 1.25 ms | 3.5 to 6.3 min | 3 |
| model (blocks, delay, two noise decks, whole circuit) | 70 us + 30 to 50 us + .noise + one period | 1.3 to 1.5 min | 3 |
| comp, comp_offset, mirror, startup | 45 us to 1.2 ms | 0.0 to 0.6 min | 3, 30, 30, 3 |
| logic (Icarus) and flow (OpenROAD, two threads) | | under 0.1 and 0.8 min | 1, 1 |

The period benches pause at each edge of clk and stop just after the second rising one, since
the first period after release is already a settled one (the osc bench prints how far it lies
from the next). The whole `.ci/run` on a clean clone with an empty HOME took 24 min 56 s of wall
time and 2.7 hours of CPU on 8 cores (2026-12-25). drift and the tune runs take the most CPU,
and the tune runs the longest single simulations; the planted faults rerun their rows at every
corner (2.6 min for the three of signoff/badro.toml).

# BADRO

BADRO is a 32.768 kHz relaxation-oscillator hard macro on IHP SG13G2 for a microcontroller's
wake-up timer. It runs from 1.08 to 1.32 V over -20 to 85 C on 0.384 uA at typical (0.376
to 0.890 uA over the three corners), with a power-down pin, a 6-bit capacitor trim and a
clock-valid flag eight cycles after enable. Every analog block (bias, mirror, the two ramps,
the two comparators and the latch) is drawn, and every whole-circuit bench simulates their
extraction; the counter is routed by the OpenROAD flow, and the top cell that places them all
is not drawn yet.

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
      │        └──► comparator lines     └────────────┘        └────────┘      │   │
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

Every figure below is from the corner named (ngspice, or Icarus and OpenROAD for the counter),
from one run of `.ci/run` on a clean clone on 2026-12-26 (`signoff run` on signoff/badro.toml and
on the five cells' configurations, whole), unless the row names another run. In every
whole-circuit bench all five analog blocks (bias, mirror, both ramps, both comparators, latch)
are the drawn cells, extracted with their wiring capacitance; the counter is its gate netlist of
kit cells, and the nets between blocks carry estimated wire loads (spice/badro.spice), because
the top cell is not drawn yet. "Extracted core" below means that netlist; "extracted block"
means a block's own bench on its extracted cell. signoff's own table calls the whole-circuit
figures "on the schematic" because the kit cells in them (the benches' drive buffers and the
counter's gates) are simulated from their SPICE netlists, with no layout extracted. The full table is build/signoff/badro/spec/table.md after a run;
doc/crossings.md gives the blocks at the crossing corners.

![ramps, threshold and clk at typical](doc/waveform.png)

The waveform plot is from `make typical` on a fresh clone (tt, code 26, every analog block
extracted, 2026-12-26), which also gives 32.751 kHz and 0.384 uA.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| freq_typ: frequency at code 26 | 31.785 to 33.751 kHz | 32.751 kHz | tt | extracted core | met |
| freq_reach: frequency at code 26 | 26.214 to 43.691 kHz | 27.461 to 39.789 kHz | slow, fast | extracted core | met |
| trim_error: after the one-shot trim at 27 C, 1.2 V | at most 1% | 0.502% (codes 26, 7, 51 at tt, slow, fast) | fast | extracted core | met |
| trim_span: T(63)/T(0) | at least 1.6667 | 1.7134 | fast | extracted core | met |
| trim_step: largest step between adjacent codes | at most 1.2% | 1.171% | slow | extracted core | met |
| drift: trimmed code over -20 to 85 C and 1.08 to 1.32 V | at most 4% | 1.079% | slow, 85 C, 1.08 V | extracted core | met |
| idd_active | at most 0.8 uA | 0.384 uA | tt | extracted core | met |
| idd_active_stretch | at most 0.4 uA | 0.384 uA | tt | extracted core | met |
| idd_pd, counter included | at most 20 nA | 6.95 nA | fast | extracted core | met |
| wake_time: enable to clk_ok | at most 400 us | 312.2 us (197.9 us at fast) | slow | extracted core | met |
| wake_first: first period after clk_ok | at most 2% | 0.0006% | slow | extracted core | met |
| wake_count: rising edges up to clk_ok | exactly 8 | 8 | every corner | extracted core | met |
| duty | 45 to 55% | 49.979 to 50.003% | every corner | extracted core | met |
| duty_mismatch, 30 fixed-seed samples | 45 to 55% | 49.767 to 50.266% | tt | extracted core | met |
| startup: reference to 5% of its current | at most 100 us | 7.62 us | slow | extracted bias | met |
| wake_ramp_count (own row): 1 ms supply ramp, pd low | exactly 8 | 8 | every corner | extracted core | met |
| wake_pulse_count (own row): pd pulsed while clk is high | exactly 8 | 8 | every corner | extracted core | met |
| comp_delay (own row), at the corner's bias, threshold and slope | at most 0.4 us | 0.331 us (0.256 at slow, 0.259 at fast) | tt | extracted bias, mirror and comparator | met |
| threshold_ratio (own row): Rth Ith/Iramp, 30 samples | sigma/mean at most 1% | 0.53% | tt | extracted bias and mirror | met |
| comp_offset (own row), 30 samples | sigma at most 1.5 mV | 0.977 mV | tt | extracted bias, mirror and comparator | met |
| mirror_unit_margin (own row): Vsd above Vdsat | at least 50 mV | 55.8 mV | slow | extracted core | met |
| mirror_cascode_margin (own row) | at least 0 | 33.3 mV | fast, 1.08 V | extracted core | met |
| vdd_sw_droop (own row): dip through a clk edge | at most 10% of VDD | 8.43% | fast | extracted core | met |
| vbp_dip (own row): vbp at a comparator trip | at most 5 mV | 0.038 mV | slow | extracted core | met |
| idd_range (own row): active current | at most 1 uA | 0.890 uA | fast | extracted core | met |
| model_match: model period against the whole circuit at code 26 | at most 2% | 0.92% | slow | model from extracted blocks, against the extracted core | met |
| jitter (stretch): cycle jitter, an estimate from .noise | at most 0.1% | 0.127% (0.098% at tt, 0.068% at fast) | slow | model | missed, pending |
| logic_bench: counter testbench and reset test failures | 0 | 0 | RTL and gates | Icarus | met |
| flow_violations: routed counter, DRC, antenna and electrical | 0 | 0 | slow and fast | OpenROAD | met |
| flow_setup: worst setup slack, 5% derate | at least 0 | 12499.6 ns (rst recovery) | slow | routed counter | met |
| flow_hold: worst hold slack, 5% derate | at least 0 | 0.190 ns | fast | routed counter | met |
| ramp_step (own row, signoff/ramp.toml): capacitance step between adjacent codes, ramp and comparator alone | at most 1.2% | 1.144% (1.104% at least) | tt | extracted ramp and comparator | met |
| vdd_sw_droop (own row, signoff/latch.toml): the latch alone | at most 10% of VDD | 8.18% | fast | extracted latch with the counter's gates | met |

Each drawn cell's configuration also runs its own row on that block, with DRC and LVS:
startup (signoff/bias.toml), threshold_ratio (signoff/mirror.toml), ramp_step
(signoff/ramp.toml), comp_delay (signoff/comp.toml) and vdd_sw_droop (signoff/latch.toml). The
last two rows of the table are judged only there; startup and threshold_ratio give the same
figures as the macro's rows, and comp_delay 0.331 us at tt in both (0.33102 against
0.33107). The planted faults (signoff's faults check) are mirror_cascode_bulk (drawing and schematic, fails mirror_unit_margin), top_trim_order (fails
trim_error), ctl_flag_early (fails logic_bench), bias_middle_tie (drawing, fails DRC),
bias_startup_gate (drawing, fails startup) and ramp_bit_slip (drawing and schematic, fails
ramp_step).

What is not met or not built yet is in signoff/pending, which CI prints. doc/datasheet.md is
the integrator's view: ports, the electrical table and the main curves.

### Period model

model/badro.py states the period as T = 2 (t_ramp + t_leak + td_comp + td_latch - t_wake), where
t_ramp is the integral of C(v) dv / Iramp(v) from 0 to Vth = Rth Ith and t_wake = Q_wake /
Iramp(0) is the time that the charge coupled by a waking comparator saves its ramp. The command
bench benches/model.py fills it at the corner from block simulations on the same extracted
blocks as the whole circuit: the reference and mirror with the ramp output held at each level
and a copy of Rth (Vth, Rth, Ith, Iramp(v)), ramp blocks at code 26 and code 0 driven to vth
with their comparators (C(v), the unit ratio), a ramp held at half of vth and an idle side
(leakage), a comparator waking on a ramp held at 0 V (Q_wake), and the bias, mirror, ramps,
comparators and latch from release to B's first trip (td). It then runs the whole circuit at
code 26 and prints the period error and each term's share.

| corner | model | whole circuit | error | plates | parasitic C | comparator delay | comparator wake | leakage | latch |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30.353 us | 30.537 us | 0.60% | 97.87% | 3.78% | 2.18% | -3.82% | -0.02% | 0.017% |
| slow | 36.070 us | 36.404 us | 0.92% | 99.74% | 6.01% | 1.42% | -7.14% | -0.03% | 0.020% |
| fast | 24.971 us | 25.134 us | 0.65% | 96.74% | 4.21% | 2.07% | -3.25% | 0.24% | 0.015% |

The figures are from `signoff sim signoff/badro.toml model --corner tt,slow,fast --samples 0`
(`make datasheet`, 2026-12-26, every analog block extracted), the same bench and decks as the
model_match row of `.ci/run`. The model comes out 0.60 to 0.92% short, and doc/model_budget.png
plots the terms. The trim's constants in model/design.py are the model's own figures at tt: a
unit ratio of 0.011297 and a fixed time of -0.2453 us, 0.334 us of comparator and latch delay
less 0.579 us of wake, so negative.

The cycle jitter is an estimate from .noise and never a transient result, because ngspice's
devices are silent in a transient. The input-referred noise at the comparator's decision
(its own, the mirror's and Rth's at vth, and the reference's share above 1/t_ramp, where the
ramp no longer cancels it) is integrated up to 1/(2 td), the ramp current's own noise is
integrated over the ramp, and kT/C is left at discharge. Their sum over the ramp's slope gives
one crossing, and a period holds two: 0.098, 0.127 and 0.068% at tt, slow and fast (same run).
The kit's rppd and rhigh make 4kTR in .noise: benches/resistor_noise.sp puts each beside a plain
resistor and gives a ratio of 1.000 at tt, slow and fast (`signoff sim benches/datasheet.toml
resistor_noise`, 2026-12-26). With a 0.3 pF filter on vth that settles while rst holds (second
attempt) the estimate meets the 0.1% stretch goal at tt and fast and misses it at slow, where
the comparator's own input noise dominates; the row stays in signoff/pending
(doc/failures.md).

### Supply current over the range

`signoff sim benches/datasheet.toml sheet_current --corner tt,slow,fast --at code=26 --at
temp=-20,27,85 --at vdd=1.08,1.32` (`make datasheet`, extracted core, 2026-12-26), the current
bench over one period at the nominal code, in uA. The corner's own row (idd_range, at most
1 uA) is judged at its own temperature and supply.

| corner | -20 C, 1.08 V | -20 C, 1.32 V | 27 C, 1.08 V | 27 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | 0.337 | 0.374 | 0.366 | 0.402 | 0.501 | 0.544 |
| slow (ss, wcs) | 0.376 | 0.424 | 0.362 | 0.401 | 0.418 | 0.456 |
| fast (ff, bcs) | 0.401 | 0.447 | 0.476 | 0.526 | 0.811 | 0.890 |

The comparators' tails and the PTAT reference make up most of the rise when hot; at fast,
85 C the two comparators draw 0.28 uA (2 x 141 nA) of the 0.89 uA (benches/comp.sp in the same
`.ci/run`, extracted).

### Mismatch

- Threshold over ramp current (threshold_ratio: benches/mirror.sp, bias and mirror alone, 30
  fixed-seed samples, tt): 0.53% sigma over mean, against 1%.
- Comparator input offset (comp_offset: benches/comp_offset.sp, bias, mirror and one
  comparator, 30 samples, tt): 0.977 mV sigma on the drawn comparator, against 1.5 mV. The
  schematic, whose pair and load are written finger by finger as drawn, gave 0.94 mV over 200
  fixed-seed samples (the comp_offset bench on the schematic, noted in spice/badro_comp.spice).
- One-shot trim under 30 fixed-seed samples at slow and at fast (`make trim-mismatch`, every
  analog block extracted, 2026-12-26), each trimmed at 27 C and 1.2 V: every sample trimmed
  within 1%. At slow the untrimmed frequency spans 26.952 to 27.784 kHz (sigma 0.221 kHz), the
  codes chosen are 6 to 9 (7 without mismatch) and the worst error is 0.772%; at fast 39.523 to
  40.661 kHz (sigma 0.294 kHz), codes 49 to 53 (51) and 0.769%. The code's sigma is 0.82 codes
  at slow and 1.07 at fast, so a draw at three sigma of the untrimmed spread needs about code
  4 at slow and 54 at fast, which leaves four codes of reach below and nine above.

### Drawn cells

| cell | size | area | devices | parasitic C | DRC | LVS | its own row, extracted | configuration |
|---|---|---|---|---|---|---|---|---|
| badro_bias | 37.2 x 61.2 um | 2276 um2 | 59 | 229 fF | 0 errors | match | startup 7.62 us (slow) | signoff/bias.toml |
| badro_mirror | 82.7 x 126.3 um | 10451 um2 | 33 | 911 fF | 0 errors | match | threshold_ratio 0.53% (30 samples) | signoff/mirror.toml |
| badro_ramp (used twice) | 52.9 x 131.3 um | 6945 um2 | 130 | 953 fF | 0 errors | match | ramp_step 1.144% (tt) | signoff/ramp.toml |
| badro_comp (used twice) | 60.6 x 39.6 um | 2402 um2 | 91 | 237 fF | 0 errors | match | comp_delay 0.331 us (tt) | signoff/comp.toml |
| badro_latch | 35.6 x 33.9 um | 1208 um2 | 46 | 110 fF | 0 errors | match | vdd_sw_droop 8.18% (fast) | signoff/latch.toml |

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
  current for the same mean supply current. A comparator draws 76, 121 and 141 nA at tt, slow and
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
circuit at tt on every analog block extracted, and writes the waveform plot doc/waveform.png. On
a fresh clone with an empty HOME it took 4.4 min of CPU and 2 min 52 s of wall time, with other
runs on the machine (2026-12-26). signoff's lines there say "Not a sign-off" because `signoff
sim` is not one, and "on the schematic" because the benches' drive buffers (sg13g2_buf_1) are
simulated from their SPICE netlist.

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
  extracted), the six side by side, each printing its output when it ends, and prints
  signoff/pending.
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
  three corners) into build/datasheet and remakes the curves in doc/. It took 3.0 hours of CPU
  (45 min of wall time at 7 jobs, 2026-12-26) and is not part of CI.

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

Time of one run of each bench in a `.ci/run` of 2026-12-26 on 8 cores whose configurations ran
one after another (the run before the last), from its run folder: one ngspice thread a run, so
close to its CPU time, except that a drift or trim run that waits for a period another run is
simulating counts the wait. A whole-circuit transient costs about 0.7 s per simulated
microsecond with the tolerances that the configuration sets and every analog block extracted.

| bench | simulated | time a run | runs in CI |
|---|---|---|---|
| osc, pd | 170 us | 1.9 to 2.2 min, 1.1 min | 4, 1 |
| current, duty: up to the second rising edge of clk | 50 to 100 us | 0.6 to 1.1 min | 3, 33 |
| trim (two periods at 27 C, 1.2 V) | up to the second rising edge | 0.8 to 1.7 min | 3 |
| drift (those two periods, shared, and one at the point) | up to the second rising edge | 0.6 to 1.1 min | 18 |
| tune | 13 codes, two periods each | 8.2 to 11.3 min | 3 |
| wake | up to clk_ok and the period after it | 3.9 to 5.2 min | 3 |
| wake_pulse (two simulations) | 90 us, then up to clk_ok | 4.9 to 7.0 min | 3 |
| wake_ramp | 1 ms ramp, then up to clk_ok | 3.3 to 5.1 min | 3 |
| model (blocks, delay, wake, two noise decks, whole circuit) | 70 us + 30 to 50 us + .noise + one period | 1.2 to 3.0 min | 3 |
| comp, comp_offset, mirror, startup | 45 us to 1.2 ms | 0.0 to 1.1 min | 3, 30, 30, 3 |
| logic (Icarus) and flow (OpenROAD, two threads) | | under 0.1 and 0.9 min | 1, 1 |
| cells: startup, mirror, ramp_step, comp, latch | | 0.0 to 2.1 min | 3, 30, 3, 3, 3 |

The period benches pause at each edge of clk and stop just after the second rising one, since
the first period after release is already a settled one (the osc bench prints how far it lies
from the next). The trim, drift and model benches simulate a period deck once for a whole
signoff call: the six drift runs of a corner and its trim run take their two periods at 27 C
and 1.2 V from one simulation (benches/spicerun.py). The planted faults rerun their rows at
every corner (4 min for the three of signoff/badro.toml, one after another; 2.3 min for the
ramp's).

The whole `.ci/run` on a clean clone with an empty HOME, with the six configurations side by
side, took 25 min 45 s of wall time and 2.74 hours of CPU on 8 cores (2026-12-26; an earlier
run of the same benches took 26 min 13 s and 2.86 hours); the run with the configurations one
after another took 31 min 29 s and 2.92 hours. The
tune, duty and wake benches take the most CPU, and the tune runs the longest single
simulations.

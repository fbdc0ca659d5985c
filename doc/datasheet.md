# BADRO datasheet

BADRO is a 32.768 kHz relaxation oscillator for the wake-up timer of a low-power
microcontroller on IHP SG13G2. It runs from 1.08 to 1.32 V over -20 to 85 C on about 0.4 uA,
has a power-down pin and a 6-bit capacitor trim, and raises a clock-valid flag on the eighth
clock edge after enable. One reference current charges a ramp capacitor and, through a
resistor, sets the threshold, so the period follows Rth C and not the current.

Every figure below names its source: "extracted core" is the whole circuit with the bias and
both comparators drawn and extracted (capacitance only) and the mirror, ramps, latch and
counter as schematics with estimated wire loads between blocks; "model" is model/badro.py
filled from block simulations at the corner. Corners are tt (1.2 V, 27 C), slow (ss,
worst-case passives, 1.08 V, -20 C) and fast (ff, best-case passives, 1.32 V, 85 C).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| pd | in | 1: power-down. Every current off, both caps discharged, clk and clk_ok low, counter in reset |
| trim0 to trim5 | in | trim code k, binary, 0 gives the shortest period. Set while pd is high |
| clk | out | the clock, 45 to 55% duty, drives 50 fF |
| clk_ok | out | 1 from the eighth rising clk edge after enable, drives 50 fF |

## Operation

pd must be held at 1 until VDD is within range. When pd falls, the reference starts and its
bias_ok releases the latch, the counter and both caps once its current has settled. The first
rising edge of clk comes half a period later, and clk_ok rises with the eighth. The first
period after clk_ok is a settled one.

The trim is one-shot: measure one period at the nominal code 23 at 27 C and 1.2 V, and take
the code from T(k) = 2 (Rth Cu (1/x + k) + td), with x = 0.011339 and td = 0.3966 us
(model/trimming.py, model/design.py). The code is then kept over supply and temperature.

## Electrical characteristics

The figures are from one `.ci/run` of 2026-12-25 (`signoff run signoff/badro.toml`, whole),
extracted core, unless the source column names another run. Min and max are over the three
corners at their own supply and temperature; the drift is over both supplies and three
temperatures at each corner.

| parameter | condition | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|---|
| supply voltage | | 1.08 | 1.2 | 1.32 | V | |
| temperature | | -20 | 27 | 85 | C | |
| frequency, untrimmed | code 23 | 27.04 (slow) | 32.69 | 40.22 (fast) | kHz | extracted core |
| frequency error after trim | one-shot at 27 C, 1.2 V | | 0.25 | 0.25 | % | extracted core, codes 23, 3, 50 |
| frequency drift, code kept | 1.08 to 1.32 V, -20 to 85 C | | | 0.61 | % | extracted core (fast, 85 C, 1.08 V) |
| trim span T(63)/T(0) | | 1.6907 | | | | extracted core |
| largest trim step | adjacent codes | | | 1.087 | % | extracted core |
| duty cycle | | 49.986 | | 50.000 | % | extracted core |
| duty cycle under mismatch | 30 samples, tt | 49.67 | | 50.30 | % | extracted core |
| active supply current | code 23 | 0.31 (slow) | 0.385 | 0.93 (fast) | uA | extracted core |
| power-down current | fast, 1.32 V, 85 C, counter included | | | 6.7 | nA | extracted core |
| wake-up, pd falling to clk_ok | | 196 (fast) | 247 | 315 (slow) | us | extracted core |
| clk edges up to clk_ok | | 8 | 8 | 8 | | extracted core |
| first period after clk_ok | against the settled period | | | 0.0005 | % | extracted core |
| cycle jitter, estimate | one period, 1 sigma | 0.094 (fast) | 0.144 | 0.173 (slow) | % | model, from .noise |
| model period against the circuit | code 23 | 0.22 | 0.22 | 0.25 | % | model against extracted core |
| output load | clk, clk_ok | | 50 | | fF | |

The active current over supply and temperature is in the curve below and in the README. The
jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in a
transient, so it comes from .noise at the operating point before a crossing (see Period model).
It misses the 0.1% stretch goal at tt and slow.

## Curves

Every curve is from `make datasheet` (benches/datasheet.toml, `signoff sim` at the corners
named, ngspice, extracted core), 2026-12-25, unless it says otherwise.

![frequency against temperature](freq_temp.png)

Frequency after the one-shot trim at 27 C and 1.2 V (tt code 23, slow code 3, fast code 50), from
-20 to 85 C at 1.08, 1.2 and 1.32 V. It stays within 0.61% of the trimmed value (fast, 85 C,
1.08 V) against the 4% limit. At every corner it falls by 0.3 to 0.6% from -20 to 85 C and
rises by about 0.1% from 1.08 to 1.32 V.

![frequency against trim code](freq_code.png)

Frequency against trim code at tt, 1.2 V, 27 C (the osc bench at each code). The period rises by
0.268 us a code, from 24.42 us (40.94 kHz) at code 0 to 41.31 us (24.21 kHz) at code 63, a span
of 1.69.

![supply current](current.png)

Active supply current at code 23 over -20 to 85 C at 1.08 and 1.32 V, one whole period. It is
0.385 uA at typical and at most 0.928 uA (fast, 85 C, 1.32 V). The comparators' tails and the
PTAT reference make up most of the rise when hot.

![wake-up](wake.png)

After pd falls, bias_ok rises once the bias current has settled, clk starts half a period
later, and clk_ok rises on the eighth rising edge: 247 us at tt, 315 us at slow and 196 us at
fast. The first period after clk_ok is within 0.001% of the settled period.

![supply step](supply_step.png)

VDD fed through 100 Ohm (a weak always-on regulator seen through the rail) steps from 1.2 to
1.08 V at 400 us and on to 1.32 V at 590 us, with 1 us edges, while the oscillator runs. The
settled frequency moves by about 0.6% a volt. A fast supply fall pulls vth down (20 mV for the
120 mV step at tt) and it recovers over about 10 us, so a period that contains the step can be
short: 1.9% at tt, where the step ended 1.3 us before a crossing. The error depends on where in
the cycle the step lands, and no sweep of that phase was run. The clock edges draw 85 to 90 uA
peaks, 8 to 9 mV through the 100 Ohm.

![period model terms](model_budget.png)

The period model's terms at code 23 (`signoff sim signoff/badro.toml model --corner
tt,slow,fast`, 2026-12-25). See Period model.

## Period model

model/badro.py states the period as

    T = 2 (t_ramp + t_leak + td_comp + td_latch),   t_ramp = integral of C(v) dv / Iramp(v) from 0 to Vth = Rth Ith

and benches/model.py fills it at the corner from block simulations on the same netlists: the
reference and mirror (Vth, Rth, Iramp at each ramp level), ramp blocks with their comparators
driven to vth at code 23 and at code 0 (C(v), the unit ratio), a ramp held at half of vth and an
idle side (leakage), and the bias, mirror, ramps, comparators and latch from release to the
second trip (the delays). It then runs the whole circuit at code 23 and compares the periods.
The table is from the model bench in the `.ci/run` of 2026-12-25: model from extracted blocks,
against the extracted core.

| corner | model | whole circuit | error | cap_cmim plates | parasitic C | comparator | leakage | latch |
|---|---|---|---|---|---|---|---|---|
| tt | 30.527 us | 30.595 us | 0.22% | 94.54% | 2.81% | 2.59% | 0.03% | 0.008% |
| slow | 36.891 us | 36.985 us | 0.25% | 94.82% | 3.02% | 2.13% | 0.02% | 0.010% |
| fast | 24.807 us | 24.864 us | 0.23% | 94.56% | 3.08% | 2.09% | 0.27% | 0.008% |

The plates carry 94.5 to 94.8% of the period. The parasitic capacitance (switches, array
wiring, the comparator's input and the wire estimate) adds about 3%, the comparator's delay 2.1
to 2.6%, and the leakage only matters at fast (0.27%). The mirror's output conductance moves the
period by less than 0.02%. The trim's constants are the model's own figures at tt: a unit
ratio of 0.011339 and a delay of 0.3966 us.

The jitter estimate takes the noise at the comparator's decision with the reference's noise
left out below 1/t_ramp (it moves Ith and Iramp together and cancels in their ratio), adds the
ramp current's own noise integrated over the ramp and kT/C at discharge, and divides by the
ramp slope. One crossing is 31 ns at tt (45 ns at slow, 16 ns at fast), and a period holds two.
The kit's rppd and rhigh make 4kTR in .noise: benches/resistor_noise.sp gives a ratio of 1.000
to a plain resistor's noise at tt, slow and fast. The noise at
vth dominates; doc/failures.md records a filter cap that met 0.1% and why it was not kept.

## Counter

The start-up counter (rtl/badro_ctl.sv) is four flip-flops on the switched rail vdd_sw, held in
reset while pd is high or bias_ok is low. Its clock stops once the count is full, so it draws
no clock charge after clk_ok. ok_raw stops the clock only after the flag's own flip-flop has
switched, so the clock pulse of the eighth edge is short but always long enough for that
flip-flop.

| check | result | run |
|---|---|---|
| testbench against a reference model, RTL and gates | 0 failures | bench logic in `signoff run` |
| reset test, no X or Z on clk_ok after the first reset | 0 failures | bench logic |
| routed with the stock OpenROAD flow, slow and fast | 0 violations | bench flow |
| worst setup slack, 5% derate | 12499.6 ns (rst recovery, slow) | bench flow |
| worst hold slack, 5% derate | 0.190 ns (fast) | bench flow |

The routed counter is 41.8 um square with a Metal4 and Metal5 ring. The SDC takes a 25 us clock,
rst released half a period before the first edge, and the latch's measured edges.

## Layout

The reference (badro_bias, 37.2 x 61.2 um) and the comparator (badro_comp, 71.5 x 49.3 um,
used twice) are drawn from the kit's PCells by layout/draw_core.py, with zero DRC errors and an
LVS match. The other blocks are not drawn yet, so the macro has no outline.

![badro_bias](layout_bias.png) ![badro_comp](layout_comp.png)

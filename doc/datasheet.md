# BADRO datasheet

BADRO is a 32.768 kHz relaxation oscillator for the wake-up timer of a low-power
microcontroller on IHP SG13G2. It runs from 1.08 to 1.32 V over -20 to 85 C on about 0.4 uA,
has a power-down pin and a 6-bit capacitor trim, and raises a clock-valid flag on the eighth
clock edge after enable. One reference current charges a ramp capacitor and, through a
resistor, sets the threshold, so the period follows Rth C and not the current.

Every figure below names its source. "Extracted core" is the whole circuit with all five analog
blocks (bias, mirror, both ramps, both comparators, latch) drawn and extracted, capacitance
only, the counter as its gate netlist of kit cells, and estimated wire loads on the nets
between blocks, whose top-level routing is not drawn yet. "Model" is model/badro.py filled from
block simulations at the corner on the same extracted blocks. Corners are tt (1.2 V, 27 C), slow
(ss, worst-case passives, 1.08 V, -20 C) and fast (ff, best-case passives, 1.32 V, 85 C).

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
period after clk_ok is a settled one. Each comparator sleeps while its ramp is held discharged.

The trim is one-shot: measure one period at the nominal code 26 at 27 C and 1.2 V, and take
the code from T(k) = 2 (Rth Cu (1/x + k) + td), with x = 0.011297 and td = -0.2453 us
(model/trimming.py, model/design.py). td is each half period's fixed time: the comparator and
latch delay (0.334 us) less the time that the waking comparator's coupled charge saves the ramp
(0.579 us), so it is negative. The code is then kept over supply and temperature.

## Electrical characteristics

The figures are from one `.ci/run` on a clean clone on 2026-12-26 (`signoff run
signoff/badro.toml`, whole), extracted core, unless the source column names another run. Min
and max are over the three corners at their own supply and temperature; the drift is over both
supplies and three temperatures at each corner.

| parameter | condition | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|---|
| supply voltage | | 1.08 | 1.2 | 1.32 | V | |
| temperature | | -20 | 27 | 85 | C | |
| frequency, untrimmed | code 26 | 27.461 (slow) | 32.751 | 39.789 (fast) | kHz | extracted core |
| frequency error after trim | one-shot at 27 C, 1.2 V | | 0.064 | 0.502 | % | extracted core, codes 26, 7, 51 |
| frequency drift, code kept | 1.08 to 1.32 V, -20 to 85 C | | | 1.079 | % | extracted core (slow, 85 C, 1.08 V) |
| trim span T(63)/T(0) | | 1.7134 (fast) | 1.7226 | 1.7351 (slow) | | extracted core |
| largest trim step | adjacent codes | | | 1.171 | % | extracted core (slow) |
| duty cycle | | 49.979 | | 50.003 | % | extracted core |
| duty cycle under mismatch | 30 samples, tt | 49.767 | | 50.266 | % | extracted core |
| active supply current | code 26 | | 0.384 | 0.890 (fast) | uA | extracted core; 0.376 at slow |
| power-down current | fast, 1.32 V, 85 C, counter included | | | 6.95 | nA | extracted core |
| wake-up, pd falling to clk_ok | | 197.9 (fast) | 247.2 | 312.2 (slow) | us | extracted core |
| clk edges up to clk_ok | | 8 | 8 | 8 | | extracted core |
| first period after clk_ok | against the settled period | | | 0.0006 | % | extracted core |
| cycle jitter, estimate | one period, 1 sigma | 0.068 (fast) | 0.098 | 0.127 (slow) | % | model, from .noise |
| model period against the circuit | code 26 | 0.60 | 0.60 | 0.92 | % | model against extracted core |
| comparator delay | at the ramp slope | 0.256 (slow) | 0.331 | | us | extracted comparator |
| output load | clk, clk_ok | | 50 | | fF | |

The active current over supply and temperature is in the curve below and in the README. The
jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in a
transient, so it comes from .noise at the operating point before a crossing (see Period model).
It meets the 0.1% stretch goal at tt and fast and misses it at slow.

## Curves

Every curve is from `make datasheet` (benches/datasheet.toml and the model bench, `signoff sim`
at the corners named, ngspice, extracted core), run on 2026-12-26 with the supply-step phases,
model and resistor-noise runs finished by hand with the same commands after a deck fix; the
tables below are what scripts/plot_datasheet.py printed from those runs.

![frequency against temperature](freq_temp.png)

Frequency at each corner's own trimmed code (the one-shot trim at 27 C and 1.2 V chose tt 26,
slow 7, fast 51), from -20 to 85 C at 1.08, 1.2 and 1.32 V, in kHz:

| corner | code | supply (V) | -20 C | 5 C | 27 C | 55 C | 85 C | largest change from 27 C, 1.2 V (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 26 | 1.08 | 32.919 | 32.810 | 32.713 | 32.590 | 32.460 | 0.89 |
| tt | 26 | 1.2 | 32.956 | 32.848 | 32.751 | 32.627 | 32.494 | 0.78 |
| tt | 26 | 1.32 | 32.989 | 32.882 | 32.785 | 32.661 | 32.525 | 0.73 |
| slow | 7 | 1.08 | 33.115 | 32.990 | 32.884 | 32.742 | 32.580 | 1.06 |
| slow | 7 | 1.2 | 33.158 | 33.033 | 32.927 | 32.785 | 32.621 | 0.93 |
| slow | 7 | 1.32 | 33.194 | 33.070 | 32.964 | 32.822 | 32.656 | 0.82 |
| fast | 51 | 1.08 | 33.096 | 32.994 | 32.901 | 32.782 | 32.630 | 0.92 |
| fast | 51 | 1.2 | 33.129 | 33.027 | 32.935 | 32.815 | 32.661 | 0.83 |
| fast | 51 | 1.32 | 33.162 | 33.061 | 32.968 | 32.847 | 32.692 | 0.74 |

It stays within 1.06% of the trimmed value (slow, 85 C, 1.08 V) against the 4% limit. At every
corner it falls by 1.4 to 1.6% from -20 to 85 C and rises by about 0.2% from 1.08 to 1.32 V.
These are the osc bench's second period; the drift row judges the first period after release
with the trim bench's own code, and gives its own figure in the table above.

![frequency against trim code](freq_code.png)

Frequency against trim code at tt, 1.2 V, 27 C (the osc bench at each code): 42.589 kHz
(23.480 us) at code 0, 32.751 kHz (30.534 us) at the nominal code 26 and 24.724 kHz
(40.447 us) at code 63, a span T(63)/T(0) of 1.7226 and 0.269 us a code on average.

![supply current](current.png)

Active supply current at code 26 over -20 to 85 C at 1.08 and 1.32 V, one whole period, in uA:

| corner | supply (V) | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| tt | 1.08 | 0.337 | 0.366 | 0.501 |
| tt | 1.32 | 0.374 | 0.402 | 0.544 |
| slow | 1.08 | 0.376 | 0.362 | 0.418 |
| slow | 1.32 | 0.424 | 0.401 | 0.456 |
| fast | 1.08 | 0.401 | 0.476 | 0.811 |
| fast | 1.32 | 0.447 | 0.526 | 0.890 |

The comparators' tails and the PTAT reference make up most of the rise when hot. At slow the
current also rises when cold, where the comparator's local line lifts its tail to keep the
delay within budget.

![wake-up](wake.png)

After pd falls, bias_ok rises once the bias current has settled, clk starts half a period
later, and clk_ok rises on the eighth rising edge: 247.2 us at tt, 312.2 us at slow and 197.9 us
at fast. The first period after clk_ok is within 0.0005% of the settled period.

![supply step](supply_step.png)

VDD fed through 100 Ohm (a weak always-on regulator seen through the rail) steps from 1.2 to
1.08 V at 400 us and on to 1.32 V at 590 us, with 1 us edges, while the oscillator runs. Each
figure is the change of one period against the last period before the step:

| corner | 1.2 to 1.08 V: largest | settled | 1.08 to 1.32 V: largest | settled | dip at the pin |
|---|---|---|---|---|---|
| tt | -2.81% | +0.12% | -0.23% | -0.22% | 8.2 mV |
| slow | -0.28% | +0.11% | +5.08% | -0.19% | 7.8 mV |
| fast | -1.81% | +0.12% | -0.98% | -0.23% | 9.0 mV |

The largest change depends on where in the cycle the step lands, so the same run at tt was
repeated with both steps moved by a share of the period (phase 0 is the run above):

| phase | 1.2 to 1.08 V: largest | 1.08 to 1.32 V: largest |
|---|---|---|
| 0 | -2.81% | -0.23% |
| 0.25 | +0.12% | +3.12% |
| 0.5 | -2.74% | -0.22% |
| 0.75 | +0.12% | +3.10% |

The worst period through the 120 mV fall at tt is 2.81% short (phase 0), and through the 240 mV
rise 3.12% long (phase 0.25); at slow one period through the rise is 5.08% long. Only the
period in which the step lands is disturbed: the next one is back within 0.2% of the settled
period (the plot), and the settled frequency moves by about 0.9% a volt.
No row of the specification limits a single period through a supply step; an integrator whose
timer cannot take one long or short period during a supply transient should count from the
period after it. The clock edges draw 85 to 90 uA peaks, 8 to 9 mV through the 100 Ohm.

![period model terms](model_budget.png)

The period model's terms at code 26 (`signoff sim signoff/badro.toml model --corner
tt,slow,fast --samples 0`, 2026-12-26). See Period model.

## Period model

model/badro.py states the period as

    T = 2 (t_ramp + t_leak + td_comp + td_latch - t_wake)
    t_ramp = integral of C(v) dv / Iramp(v) from 0 to Vth = Rth Ith,   t_wake = Q_wake / Iramp(0)

and benches/model.py fills it at the corner from block simulations on the same extracted
blocks: the reference and mirror (Vth, Rth, Iramp at each ramp level), ramp blocks with their
comparators driven to vth at code 26 and at code 0 (C(v), the unit ratio), a ramp held at half
of vth and an idle side (leakage), a comparator waking on a ramp held at 0 V (the charge
Q_wake that its rising tail couples into the ramp as it starts), and the bias, mirror, ramps,
comparators and latch from release to the second trip (the delays). It then runs the whole
circuit at code 26 and compares the periods.

| corner | model | whole circuit | error | plates | parasitic C | comparator delay | comparator wake | leakage | latch |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30.353 us | 30.537 us | 0.60% | 97.87% | 3.78% | 2.18% | -3.82% | -0.02% | 0.017% |
| slow | 36.070 us | 36.404 us | 0.92% | 99.74% | 6.01% | 1.42% | -7.14% | -0.03% | 0.020% |
| fast | 24.971 us | 25.134 us | 0.65% | 96.74% | 4.21% | 2.07% | -3.25% | 0.24% | 0.015% |

The plates carry 96.7 to 99.7% of the period. The parasitic capacitance (switches, array
wiring, the comparator's input and the wire estimate) adds 3.8 to 6.0%, the comparator's delay
1.4 to 2.2%, and the waking comparator's charge (30 to 41 fC) takes 3.3 to 7.1% off; the
leakage only matters at fast (0.24%). The mirror's output conductance moves the period by less
than 0.03%. The model comes out 0.60 to 0.92% short, against the 2% of model_match. The trim's
constants are the model's own figures at tt: a unit ratio of 0.011297 and a fixed time of
-0.2453 us (0.334 us of delays less 0.579 us of wake).

The jitter estimate takes the noise at the comparator's decision with the reference's noise
left out below 1/t_ramp (it moves Ith and Iramp together and cancels in their ratio), adds the
ramp current's own noise integrated over the ramp and kT/C at discharge, and divides by the
ramp slope. One crossing is 21 ns at tt (32 ns at slow, 12 ns at fast), and a period holds two:
0.098, 0.127 and 0.068% of the period. At slow the comparator's own input noise dominates the
decision (317 uV rms at its input). The kit's rppd and rhigh make 4kTR in .noise:
benches/resistor_noise.sp gives a ratio of 1.000 to a plain resistor's noise at tt, slow and
fast (same date). doc/failures.md records the two filter caps on vth that were tried.

## Mismatch

- Threshold over ramp current (threshold_ratio: bias and mirror, 30 fixed-seed samples, tt):
  0.53% sigma over mean, against 1%.
- Comparator input offset (comp_offset: bias, mirror and one comparator, 30 samples, tt):
  0.977 mV sigma on the drawn cell, against 1.5 mV. The schematic, whose pair and load are
  written finger by finger as drawn, gave 0.94 mV over 200 samples.
- Duty cycle under mismatch (duty_mismatch, 30 samples, tt): 49.77 to 50.27%, against 45 to 55%.
- One-shot trim under 30 fixed-seed samples at slow and at fast (`make trim-mismatch`, every
  analog block extracted, 2026-12-26), each trimmed at 27 C and 1.2 V:

| corner | untrimmed frequency | sigma | codes chosen | worst error after trim |
|---|---|---|---|---|
| slow | 26.952 to 27.784 kHz | 0.221 kHz | 6 to 9 (7 without mismatch) | 0.772% |
| fast | 39.523 to 40.661 kHz | 0.294 kHz | 49 to 53 (51 without mismatch) | 0.769% |

Every sample trims within 1%. The code chosen has a sigma of 0.82 codes at slow and 1.07 at
fast, so a draw at three sigma of the untrimmed spread needs about code 4 at slow and 54 at fast:
four codes of reach are left below it and nine above.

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

The figures are from the `.ci/run` of 2026-12-26. The routed counter is 41.8 um square with a
Metal4 and Metal5 ring. The SDC takes a 25 us clock,
rst released half a period before the first edge, and the latch's measured edges.

## Layout

Every analog block is drawn from the kit's PCells by a script of its own in layout/, with zero
DRC errors and an LVS match, and each has its own configuration with one row on that block
alone, extracted (`signoff run signoff/NAME.toml` in `.ci/run`). The top cell that places them
with the counter is not drawn yet, so the macro has no outline.

| cell | size | area | devices | parasitic C | its own row |
|---|---|---|---|---|---|
| badro_bias | 37.2 x 61.2 um | 2276 um2 | 59 | 229 fF | startup 7.62 us (slow) |
| badro_mirror | 82.7 x 126.3 um | 10451 um2 | 33 | 911 fF | threshold_ratio 0.53% |
| badro_ramp, twice | 52.9 x 131.3 um | 6945 um2 | 130 | 953 fF | ramp_step 1.144% (tt) |
| badro_comp, twice | 60.6 x 39.6 um | 2402 um2 | 91 | 237 fF | comp_delay 0.331 us (tt) |
| badro_latch | 35.6 x 33.9 um | 1208 um2 | 46 | 110 fF | vdd_sw_droop 8.18% (fast) |

The five cells take 32 629 um2 with the ramp and the comparator counted twice. Devices and
parasitic capacitance are counted in signoff's extraction of each cell (Magic, run of `make
datasheet` on 2026-12-26).

![badro_bias](layout_bias.png) ![badro_comp](layout_comp.png) ![badro_latch](layout_latch.png)

![badro_mirror](layout_mirror.png) ![badro_ramp](layout_ramp.png)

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

@@TABLE@@

## Curves

@@CURVES@@

## Period model

@@MODEL@@

## Counter

The start-up counter (rtl/badro_ctl.sv) is four flip-flops on the switched rail vdd_sw, held in
reset while pd is high or bias_ok is low. Its clock stops once the count is full, so it draws
no clock charge after clk_ok. ok_raw stops the clock only after the flag's own flip-flop has
switched, so the clock pulse of the eighth edge is short but always long enough for that
flip-flop.

@@COUNTER@@

## Layout

The reference (badro_bias, 37.2 x 61.2 um) and the comparator (badro_comp, 71.5 x 49.3 um,
used twice) are drawn from the kit's PCells by layout/draw_core.py, with zero DRC errors and an
LVS match. The other blocks are not drawn yet, so the macro has no outline.

![badro_bias](layout_bias.png) ![badro_comp](layout_comp.png)

# Design failures

Each entry is a failure met while designing, with its cause and its fix.

## Bias: power-down leakage of 6.5 nA at fast, 85 C
Cause: a long NMOS with its gate at VDD draws gate current (about 8 nA/um^2 at 1.32 V, 85 C),
and a short, wide PMOS that is off in power-down leaked 2.9 nA. Fix: minimum-length NMOS
switches, L = 1 um for every PMOS that is off in power-down, stacked pull-downs (1.2 nA).

## Bias: the loop lost current below 1.0 V at slow
Cause: the power-down switch was a PMOS between vbp and the x8 side, so vbp had to stay above
that switch's own threshold. Fix: an NMOS foot switch under the resistor.

## Bias: bias_ok rose at VDD = 0.24 V on a 1 ms ramp at fast
Cause: the first timer stage trips at VDD - |Vtp|, which vanishes at low supply, and with its
pull-up off any leakage flipped it. Fix: a vbp threshold device in the pull-down and a keeper
copy that is cut once the stage has tripped.

## Bias: start-up kick of 3 uA charged the bias_ok timer
Cause: the minimum-length injector pulled vbp to 0 V before the start-up node tripped, so
bias_ok came only 1.5 times the settling time after enable at fast. Fix: an L = 8 um device in
the injection stack and a unit copy on the start-up node (0.4 uA peak).

## Bias: no start-up on the slow-corner supply ramp
Cause: the start-up node coupled up to VDD/2 through the gate of the NOR that reads it. Fix:
20 fF of cap_cmim from that node to VSS.

## Mirror: 2.6 nA of power-down leakage at fast, 85 C
Cause: the cascode-bias sink (NMOS 0.3/4 um) stood off at almost VDD; long NMOS leak several
nA per um there. Fix: a minimum-length foot switch opened by pd (1.3 nA for the block).

## Latch: 4.6 nA of power-down leakage at fast, 85 C
Cause: single minimum-length NMOS in the always-on dis inverters and short PMOS stacks in the
output NORs. Fix: stacked NMOS in the dis inverters and L = 1 um PMOS in the NORs (2.9 nA).

## Latch: clk and clk_ok glitched high when pd fell
Cause: the output NORs were gated by pd alone; when pd fell, vdd_sw was still rising and the
inputs from it were low. Fix: gate the output NORs with rst (pd or not bias_ok), which holds
them for microseconds after vdd_sw has settled.

## Whole circuit: "timestep too small" at the first edge of a slow node
Cause: ngspice's default charge tolerance (chgtol 1e-14 C) and truncation factor (trtol 7)
let the integrator take a 70 ns step across the edge of a node of a few fF driven by tens of
nA; Newton then failed from that point at any step. Tighter abstol or gmin did not help.
Fix: chgtol = 1e-16 and trtol = 1 for every simulation (the [spice] options); a whole-circuit
run costs about 0.4 s of CPU per simulated microsecond.

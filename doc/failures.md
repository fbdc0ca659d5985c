# Design failures

Each entry is a failure met while designing, with its cause and its fix. Every figure here is
from ngspice on the schematic, on 2026-12-25: the block's own bench (benches/startup.sp,
benches/comp.sp) or a whole-circuit bench under `signoff sim signoff/badro.toml`, at the corner
named.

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

## Comparator: 0.50 us delay with a short second-stage NMOS
Cause: the NMOS load's Early voltage is only about 1.8 V even at L = 10 um, so with the second
stage tripping 0.14 V above the mirror node the stage had a late offset of 2.8 mV. Fix: the load
is built of 0.3 um fingers and the second-stage NMOS is one such width, so it trips near the
mirror voltage at every corner (0.38 us at tt).

## Comparator: early trip at fast, 85 C
Cause: positive feedback from the second-stage node into the first-stage output switched on as
that node sagged with the second-stage NMOS's leakage. Fix: the feedback is driven from the
second inverter's output, after the chain has switched.

## Comparator: 9.5 nA of power-down leakage at fast, 85 C
Cause: NMOS of L = 0.5 to 1.5 um leak about 5 nA at Vgs = 0 (reverse short-channel effect), and
the second-stage NMOS stood off across the full supply. Fix: minimum-length NMOS and L = 0.5 um
PMOS where devices are off, and the second-stage node pulled low in power-down (1.1 nA).

## Comparator: threshold pushed up 1.6 mV through the 6 MOhm of Rth
Cause: the input pair's bulk was tied to the tail, which follows the ramp, and coupled into inn
through the gate. Fix: the pair's bulk goes to VDD (1.0 mV remains).

## Comparator: extra feedback on the inverter chain doubled the edge charge
Cause: the devices meant to sharpen one edge fought the opposite edge (47 to 85 fC an edge).
Fix: removed; plain inverters behind 100 nA and 400 nA limiters from vbp.

## Whole circuit: the operating point failed at slow, -20 C
Cause: in reset neither steering switch is on, so the ramp-current node had only femtoampere
leakage to set its voltage, and Newton diverged. Fix: a hold switch in the mirror sinks the
ramp current to VSS while rst is high, so the node meets the discharged cap at 0 V at release;
the benches also ramp the supplies up from 0 V over 1 us with pd high.

## Trim array: span of 1.49 at fast, 85 C (first cut)
Cause: each unit cap had its own 0.3 um bottom-plate switch. An off bit floats, and at fast,
85 C the 63 off switches leaked about as much as the off caps' displacement current, so the off
bits stayed half connected and code 0 was 35% too slow. Fix: one narrow stack of two switches a
bit (0.14 nA off), which gave a span of 1.707 at fast.

## Trim array: largest step 1.32% at fast, 85 C (second cut, not yet fixed)
Cause: the same leakage, now 17% of the smallest bit's displacement current, keeps the small
off bits slightly connected, so each carry adds more than one unit (1.23 to 1.34% at the carries
3 to 4, 7 to 8, 15 to 16 and 31 to 32, against 1.02% at 0 to 1). A stack of three or four
switches leaks only 0.09 or 0.06 nA, too little gain. The remedy left is an off state that is
driven, not floating (the off bottom plate shorted to the ramp), which moves the leakage to the
on bits and is still to be tried.

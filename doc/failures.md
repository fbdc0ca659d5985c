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

## Trim array: largest step 1.32% at fast, 85 C (second cut)
Cause: the same leakage, now 17% of the smallest bit's displacement current, keeps the small
off bits slightly connected, so each carry adds more than one unit (1.23 to 1.34% at the carries
3 to 4, 7 to 8, 15 to 16 and 31 to 32, against 1.02% at 0 to 1). A stack of three or four
switches leaks only 0.09 or 0.06 nA, too little gain.

## Trim array: third cut, thick-oxide switches scaled with the bit
Fix of the two entries above. Each bit now has one sg13_hv_nmos switch of W = 2^i x 0.3 um and
L = 0.45 um, so leakage and on-resistance per unit of capacitance are the same in every bit. Off,
bit 0 leaks 5 pA and bit 5 49 pA at fast, 85 C (0.5% and 0.15% of their displacement current,
against 17% for the old bit 0), and the off plates trail the ramp by 1.6% down to 1.1% in every
bit. An on plate dips 7 to 9 mV below VSS at discharge (benches/ramp.sp at fast), where the old
bit 5 dipped 73 mV. The largest step is 1.108% at tt, 1.103% at slow and 1.107% at fast, at the
carry 0 to 1, and the span is 1.70 at every corner (`signoff sim signoff/badro.toml tune` at
each corner, schematic, 2026-12-25).

## Tune bench: a bit switched off while its cap charges reads short for many periods
Cause: the tune bench changes the code while the oscillator runs. A bit that turns off in the
middle of a charge keeps that charge, and the next discharge drives its floating plate about
0.13 V below VSS; the thick-oxide switch leaks so little that the plate takes many periods to
come back, and the half periods meanwhile run 0.1% short. At tt the carry 31 to 32 reads 0.79%
where the settled step is about 0.84%. Not fixed: the trim code is static in the product (the
port table says so), and the largest step, which the row judges, is the carry 0 to 1, which
turns a bit on and is not affected.

## Mirror: unit devices at the knee when cold
Cause: the cascode-bias diode (four 0.15/24 um PMOS in series at 5 nA) ran in strong inversion,
so the units' drain-source voltage grew with the PTAT current and the mobility's fall and
spread from 0.134 V at slow to 0.34 V at fast, against a Vdsat of 0.11 to 0.20 V. Any diode that
kept 50 mV at slow left the cascodes no room at fast, 85 C, 1.08 V. Fix: cascodes of 9.6/1 um in
weak inversion (IC 0.025) with their bulk on their source, and one 0.3/78 um diode at 250 times
their current density. The units keep 54 mV above Vdsat at slow and the cascodes 26 mV at fast,
85 C, 1.08 V (`signoff sim signoff/badro.toml osc`, schematic, 2026-12-25).

## Mirror: threshold over ramp current spread 1.9% under mismatch
Cause: 0.6/8 um units at gm/ID 14 have a current mismatch of 2% sigma (the kit's 2.2 mV um for
the threshold of a PMOS). Fix: 2.2/24 um units at the same inversion coefficient, 53 um2 each:
0.66% sigma over 30 fixed-seed samples (`signoff sim signoff/badro.toml mirror --samples 30`).
vbp carries 1.3 pF more gate, which the bias settles within its start-up time.

## Switched rail: vdd_sw drooped 16 to 22% at every clk edge
Cause: 0.34 pF of decoupling against about 75 fC an edge, and the counter clocked on every edge
for ever. Fix: 1.6 pF of cap_cmim, and a counter clock that stops low once clk_ok is set (a NOR
of qb and ok_raw in the latch). The droop is 5.0% at slow, 5.7% at tt and 7.4% at fast.

## Start-up bench: a loop that did not settle gave an error, not a figure
Cause: the bench quit when the copied current was still outside its band at the end of a
window, so a start-up fault made the run fail to measure and the fault check counted no catch.
Fix: such a window reports its whole length as the settling time, which fails the row.

## Bias layout: a PCell size without its unit drew a device a metre wide
Cause: the kit's PCells read a bare number as metres, and the drawing ran out of memory. Fix:
the drawing scripts pass every PCell parameter as a string with its unit.

## Bias layout: vbp open between the unit diode and the narrow copies
Cause: the gate of a 0.15/8 um PMOS lies 30 nm off that of a 0.6/8 um one, so two gate lines
were drawn and LVS found vbp missing two gates. Fix: one gate line position for the column.

## Bias layout: first DRC run
Cause: rhigh bars at 1.0 um pitch left gaps in their implant and block layers (pSD.b, EXTB.b,
EXTB.c, Sal.b), small Metal4 pads (M4.d), two overlapping vias of one net (V1.a), pSD gaps in
the PMOS stacks and one via at the end of a tie (V1.c1). Fix: a 0.8 um bar pitch under one
implant, EXTBlock and SalBlock region for the whole string, 0.4 um Metal4 pads, stubs that meet
a track close together share one via through a Metal1 patch, one pSD region a PMOS stack, and
the channel moved 0.2 um. Before DRC, Metal1 stubs of different nets at one height in a shared
channel and Metal3 of VSS against cok under the caps were found and moved.

## Comparator: 0.42 to 0.59 us of delay at its own corner's bias
Cause: the tail was a copy of vbp, whose PTAT current falls to 28 to 37 nA when cold, and the
old bench fed a fixed 50 nA. Fix: benches/comp.sp takes the bias, the threshold and the ramp
from badro_bias, badro_mirror and badro_ramp at the corner. The tail is now two sources, a small
copy of vbp and a larger one on a local line vbl, which an NMOS pair of unequal length makes
nearly flat over the corners (76 nA at slow, 69 at tt, 128 at fast, device currents printed
from benches/comp.sp on the schematic). The output chain and the
second-stage load sit on local lines too, so a trip no longer kicks vbp (0.13 to 0.35 mV,
against 12 to 23 mV). Delay 0.335 / 0.310 / 0.229 us at tt / slow / fast (`signoff sim
signoff/badro.toml comp --corner tt,slow,fast`, schematic comparator, 2026-12-25).

## Comparator: a 48 um2 input pair slowed the oscillator by 4.4%
Cause: the pair's gate sits on the ramp, and 12/4 um fingers (chosen for a 1.2 mV offset) added
about 0.12 pF to the 2.5 pF that sets the period: 31.29 kHz at tt against 32.73 kHz with a
12 um2 pair. The frequency at slow then comes near the freq_reach floor. Fix: 8/2 um (16 um2),
1.40 mV sigma over 30 samples. A longer load (L 25 um) would have lowered the offset to
1.22 mV but took the delay to 0.48 us at tt, so the load stays at L 17 um.

## Time step too small at regenerative edges under mismatch
Cause: with reltol 1e-4, one run in about ten under fixed-seed mismatch (the one-shot trim at
slow, 10 samples) and one comparator offset run in 120 stopped with 'timestep too small' at the
trip of the bias_ok timer (n1 falls while n2 cuts its keeper) or at the comparator's second
stage. Any small change (1 fF on a node, another seed) moved the failure elsewhere. Fix:
reltol 5e-5 for every run, which passed every stalled case at a quarter more CPU; rshunt
1e14 Ohm passed two of the three cases and was not taken.

## Comparator layout: 0.61 us of delay on the first extracted cut
Cause: the delay rests on the first-stage output o1, which costs about 31 ns a femtofarad at tt
(o2 6 to 10 ns), against 65 ns of margin on the schematic. The first cut put the cascodes on top
of the 30 um pair column, so o1 ran beside dm for about 45 um (20 fF on o1, 9.8 fF of it to
dm). Fix: the core column stands against the second stage with o1 on a track of its own, dm
stays on the load's gate line, and the output chain has its own column across the well edge.
o1 now carries 1.3 fF and o2 3.8 fF, and the delay is 0.396 us at tt (`signoff run
signoff/comp.toml`, extracted, 2026-12-25), through 0.505, 0.488, 0.430 and 0.405 us on the way.

## Comparator offset 1.506 mV sigma on the drawn cell (first attempt)
Cause: the schematic gave 1.399 mV over 30 fixed-seed samples, and the drawn cell, whose pair
is four single fingers (ABBA) where the schematic has two devices of two fingers, takes other
mismatch draws and gives 1.506 mV (`.ci/run`, 2026-12-25). With 30 samples the sigma itself
is uncertain by about 13%, so the design sits on the 1.5 mV budget. The load (1.0 mV of it) can
only grow with its gate on the dm node, which slows the delay (L 25 um gave 0.48 us), and the
pair (0.95 mV) only with its gate on the ramp. The next attempt needs more tail current to
carry a larger load, against the 0.93 uA that the macro draws at fast.

## Comparator delay 0.455 and 0.481 us at two crossing corners (not fixed)
Cause: the tail follows the reference current, which worst-case resistors at 27 C
(ff_passive_worst, 65 nA a comparator) and slow PMOS with fast NMOS when cold (fs_cold_lo,
53 nA, where the local line's gain from two NMOS of unequal length is smallest) make smallest.
Figures from `make crossings` with the comparator extracted, 2026-12-25. Not mended: the
oscillator runs normally there and the trim removes the longer period; a tail independent of
the reference would need a second reference. Listed in signoff/pending.

## Period model: a leakage of -19 pA from two ramps at different rates
Cause: the first model bench took the leakage over a ramp as the charge of a ramp at the
half-period rate less that of a 1 us ramp, both to vth. The fast ramp kicked vth through the
comparators' inputs by 4 mV, and the comparators' inputs take a little more charge at the fast
rate, so the difference came out negative at tt. Fix: the driven ramps and their comparators
follow a stiff copy of vth, the capacitance comes from a 3 us ramp, and the leakage is the
current into a ramp held at half of vth, 2 to 15 us after it gets there, plus the idle side's
steering current. The model then agrees with the whole circuit within 0.26% at every corner.

## Noise deck: .op found the reference in another state
Cause: the .noise runs need an operating point, and .op of the reference with its bias_ok timer
settled with vth at 0.326 V against 0.308 V in the running circuit at tt, depending on small
changes in the deck (a 0 V source on vbp was enough). Fix: the mirror and the comparator take
vbp through a VCVS and a source that moves the reference's DC point to the level the block
deck measured in a transient, and the deck checks that vth is within 2% of the running value or
fails. At slow that check then failed: .op found the reference's zero-current state, with vth at
9 mV, because the start-up stage's node x floats at DC and the first nodesets put it high, which
turns the start-up off. The nodesets now put x low and y high, and .op finds the running state
at tt, slow and fast.

## Cycle jitter estimate 0.14% at tt and 0.17% at slow against the 0.1% stretch goal (first attempt)
Cause: the estimate from .noise (benches/model.py) is dominated by the noise at vth within the
comparator's decision band: the threshold current's noise through the 6 MOhm of Rth and Rth's
own 4kTR reach about 500 kHz on vth's 20 fF of wire and gate, and above 1/t_ramp (67 kHz at tt)
the reference's share is no longer cancelled by the ramp. Attempt: 1 pF of cap_cmim from vth to
VSS band-limits vth near 26 kHz, and the estimate fell to 0.093% at tt and 0.064% at fast (the
slow run did not finish: its noise deck's .op left the reference off, since mended). It was not
kept: vth then settles with a 5 to 7 us time constant after enable, so the first period after
release came out 0.29% short at fast and 0.50% at fast and 1.08 V (the osc bench's
first_period_ppm), and the trim, drift and duty benches, which take that first period, would
have to run one period longer (`signoff sim signoff/badro.toml model osc`, a copy of the
project with the cap, 2026-12-25). The stretch row stays missed and is listed in
signoff/pending.

## Layout faults: the two drawings of the bias faults removed each other's PCell files
Cause: signoff builds the two layout faults of signoff/bias.toml in parallel, and the kit's
PCell library writes each preprocessed module to one fixed file in the temp folder and removes
it after loading. One build found its file already gone (FileNotFoundError on
via_stack_code_pre.py), and the fault counted as failed to build (`.ci/run`, 2026-12-25). It had
passed before by the order of the two builds. Fix: the drawing module gives each run a temp
folder of its own; three drawings at once then gave the same geometry as one.

## Comparator offset and delay at their budgets (second attempt, fixed)
Cause: the load gives most of the offset, through its threshold mismatch times gm_n/gm_p, and its
gate area sets the pole at dm, which is most of the delay (about 8 ns per um2 of load a side at
tt). More load area slowed the comparator and more current cost supply current. Fix: each
comparator sleeps while its ramp is held discharged (port idle, the ramp's dis line), so it runs
half of the time and its tail can carry twice the current for the same mean supply current;
load fingers 0.4/17 um, two a side, and a pair of four 3/4 um fingers a side (48 um2). On the
schematic, 0.94 mV sigma over 200 fixed-seed samples (comp_offset, tt) against 1.37 mV before,
and 0.276 / 0.234 / 0.205 us of delay at tt / slow / fast. ngspice draws a width error of 4 nm a
device whatever its size, so narrow fingers add offset; the schematic is written finger by
finger, as drawn, so that it takes the layout's mismatch draws (`signoff sim` on variants of
spice/badro_comp.spice, 2026-12-25).

## Comparator: a switched tail source kicked vbp by 9 mV at every swap
Cause: the first sleeping comparator cut the source of its tail, which included a PTAT copy of
vbp (xpt). Its gate charge changed with its source, and vbp moved 9 mV at tt at each swap, where
the earlier comparator moved it 0.3 mV. Moving the switch to the drain side kept vbp at 5.7 mV
and drew 15 nA more on the average. Fix: the tail is the local line's copy alone (xpu), so vbp
sees only the gates of xq1; 0.06 to 0.08 mV on the schematic (benches/comp.sp, 2026-12-26).

## Comparator: 122 extracted devices cost the whole circuit 45% more CPU
Cause: the extraction writes every finger of a comb as a device of its own, and ngspice evaluates
each at every step. The tail's 46 fingers of 0.3 um (as wide as the vbl diode xq4, whose
narrow-width threshold they must follow) made the drawn comparator 122 devices, and the osc run
took 222 s of CPU against 153 s on the schematic. Wider fingers changed the tail over the
corners (146 to 98 nA at fast). Fix: the vbl line carries twice its current into 20 fingers,
and the limiters on it are halved: 91 devices (`signoff run signoff/comp.toml`, 2026-12-26).

## Comparator: the waking tail couples 30 to 40 fC into its ramp
Cause: at the start of a ramp the plus input is at 0 V and takes the whole tail, so the input
pair is inverted there; a comparator that wakes with its ramp forms that channel from the ramp
node. The ramp starts 8 mV ahead at tt, and the period model, which had no such term, came out
2.8 to 3.2% long (`signoff sim ... model`, schematic comparator, 2026-12-25). A keep-alive tail of
5 or 10% cut the charge only 10 to 15%, and a shorter pair none. Fix, for the model: a deck in
which a comparator wakes after a half period idle with its plus input held at 0 V gives the
charge, and the period carries t_wake = Q_wake / Iramp(0). The fixed time of each half period is
then -0.25 us at tt, -1.03 us at slow and -0.14 us at fast, so the one-shot trim, which takes it
from tt, chooses codes up to about half a code off at slow and fast: 30 fixed-seed samples at
each trimmed within 0.77% and 0.86% (`make trim-mismatch`, 2026-12-26). Not removed: that needs
the comparator awake before its ramp is released.

## Noise deck: .op failed at slow with the reference coupled through a VCVS
Cause: the noisy run coupled vbp into the mirror and comparator through a VCVS and set the DC
level with a shift from a first .op. At slow that .op failed, and its transient stand-in left the
cascode bias vcas high and the cascodes off, vth at 48 mV. Small changes of the deck moved the
failure between corners. Fix: vcas is set with the other nodes from the blocks deck, and in the
noisy run the reference's noise reaches vbq through a 1 F cap while a source holds vbq's DC level
through a 1 MH choke, so both runs have the same operating point; 100 MOhm in place of the choke
let the gates' leakage pull vbq 8% low. The comparator's operating point in the quiet run has its
hold engaged, because the balance latches at DC, so the hold's noise enters its term and the
estimate is pessimistic there.

## Cycle jitter estimate 0.127% at slow against the 0.1% stretch goal (second attempt)
Attempt: 0.3 pF of cap_cmim on vth, which settles in about 2.5 us while rst holds, so the first
period after release keeps its accuracy (a first period 100 ppm from the second at fast, where
0.6 pF gave 1130 ppm and the first attempt's 1 pF gave 0.5%). With the sleeping comparator the
estimate is 0.098% at tt, 0.127% at slow and 0.068% at fast, every analog block extracted
(`signoff sim signoff/badro.toml model --corner tt,slow,fast`, 2026-12-26), where it was 0.144%,
0.173% and 0.094%. At slow the comparator's own input noise now dominates the decision (about
225 uV of 317 uV over its band), so a larger cap gains little: 0.6 pF gave 0.124%. The stretch
row stays missed and listed.

## Ramp layout: a switch for each unit cap cost the whole circuit 38% more CPU
Cause: the first drawn ramp gave every unit its own thick-oxide switch under its plate, for equal
wiring in every unit; 63 switches a ramp where the schematic had 6. The osc bench at tt took
169 s of CPU against 122 s. Fix: units in 2 x 2 blocks whose plates are strapped over one switch
of 1.2 um, and one block each for bits 0 and 1: 17 switches, 131 s against 122 s (one osc run
at tt of each, 2026-12-26).

## Ramp layout: plate coupling and edge units moved the low carries
Cause: plates at the minimum 0.6 um spacing coupled 0.45 fF to each neighbour and lengthened the
two lowest steps by 8% (1.21% at 0 to 1, estimated from the extracted network). Edge units gain
about 0.45 fF to VSS a side from the dummies and C0, and the first placement gave bit 4 too many
edge places, so the carry 15 to 16 read 0.76%. Fix: 1.8 um between plates, the edge places shared
among the bits in proportion to their size, and the spare places of bits 0 and 1 split between
VSS and the ramp, so that every bit's effective unit lies within -0.6 to +0.9% of the others.

## Ramp step bench: fixed windows and settling
Cause: a fixed charge time let the ramp reach 1 V at fast, and the discharge then kicked the off
plates below ground in a way that depended on the previous code (steps from -0.07 to 1.43%); at
slow the bias current still crept until about 60 us, which shortened the first step by 4%. Fix:
the comparator ends each charge at vth, as in the oscillator, the first charge starts at 80 us,
and a first window is not measured. The reset's edges take 30 ns: at 1 ns and at 10 ns the first
step after a window's start collapsed at one corner or another (timestep too small).

## Ramp layout: TopMetal1 slivers beside C0
Cause: the TopMetal1 bridges from the bottom row of units to C0 were kept within C0's top plate,
and a square C0 of 33.5 um, narrower than the array, left bridges that met a unit's top plate
through a neck under 1.64 um (TM1.a). Fix: C0 is 35.6 x 31.5 um, as wide as before and shorter.

## Mirror layout: straight rppd bars made 100 floating body nodes
Cause: Rth drawn as 97 straight rppd bars, each shortened for its extra contact ends, gave about
100 body nodes in the extraction, and the mirror bench took 10 s of CPU against 2.5 s, most of it
factorising the matrix. Fix: each 0.5/1133 um rppd is one kit PCell bent ten times with its own l
(102.34 um), which the model counts as 1133 um (575,498 Ohm against 575,492 Ohm straight).

## Mirror bench: Vdsat probes read 0 on the extracted mirror
Cause: benches/osc.sp read the mirror devices' Vdsat by name, and the extraction renumbers every
device, so the probes read 0 and voided the run. Fix: copies of the unit and cascode devices held
at the mirror's own node voltages by ideal sources, which draw nothing from the circuit, give the
Vdsat (the same figures on the schematic mirror: 109.67 mV at tt, 57.67 mV at slow).

## Latch layout: Gat.b and qb's wiring
Cause: snapping put the top NMOS gate contact 5 nm above the computed well edge, so the first PMOS
poly came 0.175 um close (Gat.b); and qb's link across the reset column sat on the substrate tie
and stretched both its tracks, 18.5 fF, so the drawn latch drooped vdd_sw 0.9 to 1.1 points more
than the schematic. Fix: the well edge is taken from the highest NMOS placed, and each link sits
where its tracks already run, with a free track between q and qb: qb 14.0 fF, q 8.3 fF.

## Latch bench: a periodic source stalled ngspice
Cause: a PULSE, or a repeated PWL with an edge on the period's boundary, stopped with 'timestep
too small' at a later period (node pd or the pd buffer's inner node). Fix: a repeated PWL whose
edges lie inside the period.

## Supply-step bench: the phase sweep was refused
Cause: the step times were written `{400u + phase / 32768}` after `t_down=`, and signoff reads
what follows an equals sign up to the first space, so it found no use of phase in the deck and
refused the sweep (`make datasheet`, 2026-12-26). ngspice itself took the expression. Fix: the
expressions without spaces; the sweep at phases 0.25, 0.5 and 0.75 then ran.

## Planted fault top_trim_order: model_match stopped catching it at code 26
Cause: the fault gives ramp B the trim code in reverse bit order. At the old nominal code 23
(010111) ramp B sat at 58 and the period moved far outside model_match's 2%; at code 26
(011010) ramp B sits at 22, the period is 1.8% short and the model, which runs 0.6 to 0.9%
short on its own, lies within 1.2% of the faulty circuit (`.ci/run`, 2026-12-26). Fix: the
fault names the row that a reversed bus breaks at any code, trim_error: the one-shot trim,
computed for both ramps at one code, then misses by 4.5% at tt, 13.9% at slow and 2.7% at fast
(`signoff sim signoff/badro.toml trim` on a patched copy, 2026-12-26).

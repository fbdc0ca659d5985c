#!/usr/bin/env python3
"""Model bench: block simulations at the corner fill model/badro.py, whose period is compared with the whole circuit's."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import badro  # noqa: E402
import design  # noqa: E402
from spicerun import SimulationError, simulate  # noqa: E402
from trim import period  # noqa: E402

FRACTIONS = [0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 1]
SETTLE_US = 50      # bias, vbp and vth settled at every corner (startup is at most 8 us)
FAST_US = 3         # fast ramp: capacitance, with little time to leak
HOLD_US = 15        # ramp held at half of vth: its leakage over a half period
WAKE_US = 3         # a comparator waking after HOLD_US idle, on a ramp held at 0 V
STAIR_US = 1        # mirror output held at each level

# COMMON PARTS
SUPPLIES = """vdd  VDD 0 pwl(0 0 1u {vdd})
vdrv DRV 0 pwl(0 0 1u {vdd})
vpdin pdin 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
xbpd pd pdin DRV 0 sg13g2_buf_1
"""
# the reference and the mirror, hold low, with the wire loads of spice/badro.spice on vbp and vth
BIAS_MIRROR = """xbias VDD 0 pd vbp bias_ok badro_bias
vhin hin 0 0
xbh hold hin DRV 0 sg13g2_buf_1
xmir VDD 0 pd hold vbp im vth badro_mirror
cok bias_ok 0 5f
cw_vbp vbp 0 30f
cw_vth vth 0 20f"""


def trim_buffers(prefix, code):
    """Kit buffers that drive a ramp's trim pins prefix0..prefix5 with the bits of code."""
    lines = []
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}in{bit} 0 {level}")
        lines.append(f"x{prefix}b{bit} {prefix}{bit} {prefix}in{bit} DRV 0 sg13g2_buf_1")
    return "\n".join(lines)


def pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(6))


def driven_ramp(name, fraction, trim):
    """A ramp block whose ramp pin n<name> follows vth times v(<fraction>) through the meter
    vq<name>, with its iramp pin n<name>i on a copy and a comparator o<name> on the ramp."""
    return f"""b{name} n{name}d 0 v=v(vthc) * v({fraction})
vq{name} n{name}d n{name} 0
b{name}i n{name}i 0 v=v(n{name})
xr{name} VDD 0 n{name}i n{name} dison {pins(trim)} badro_ramp
xc{name} VDD 0 pd dison vbp n{name} vthc o{name} badro_comp
cw{name} n{name} 0 10f
co{name} o{name} 0 5f"""


def step_pwl(fractions, start_us, step_us):
    """A staircase through the fractions, each held for step_us, with 20 ns edges."""
    points = [(0, fractions[0])]
    for index, fraction in enumerate(fractions):
        begin = start_us + index * step_us
        if index:
            points.append((begin + 0.02, fraction))
        points.append((begin + step_us, fraction))
    return " ".join(f"{time:.4g}u {value:g}" for time, value in points)


# BLOCKS DECK
# The bias and the mirror run as in the macro. The mirror's ramp output is held at each level
# from 0 to vth in turn, and a copy of Rth carries vth, so that Ith, Rth and Iramp(v) are read
# at the corner. Ramp blocks are driven at their ramp pin: one at the code and one at code 0
# ramped to vth for the capacitance, one at the code held at half of vth for what its discharge stack, its off trim plates and
# its comparator leak, and an idle block (dis high) on the held one's iramp net for its steering
# leakage. A driven block's iramp pin follows its ramp pin, so its steering carries no current,
# and a comparator on each driven ramp adds its input, with its minus input on a stiff copy of
# vth so that the drive follows a quiet threshold. The cap_cmim plates alone, C0 and k units,
# take the ramp too.
def blocks_deck(code):
    settle, fast, hold = SETTLE_US, FAST_US, HOLD_US
    stair_start = settle + fast + 1
    units = "\n".join(f"xpu{unit} np 0 cap_cmim w=3.83u l=3.83u" for unit in range(code))
    measures = []
    for index, fraction in enumerate(FRACTIONS):
        at = settle + fast * fraction
        measures.append(f"meas tran lv{index} find v(nf) at={at:.6g}u")
        measures.append(f"meas tran qf{index} integ i(vqf) from={settle}u to={max(at, settle + 1e-6):.6g}u")
        hold_end = stair_start + (index + 1) * STAIR_US
        measures.append(f"meas tran im{index} avg i(vmi) from={hold_end - 0.4:.6g}u to={hold_end - 0.05:.6g}u")
        measures.append(f'echo "level{index} = $&lv{index}"')
        measures.append(f'echo "charge{index} = $&qf{index}"')
        measures.append(f'echo "iramp{index} = $&im{index}"')
    stop = max(stair_start + len(FRACTIONS) * STAIR_US, settle + hold) + 0.5
    return f"""{SUPPLIES}
* BIAS AND MIRROR
{BIAS_MIRROR}
evthc vthc 0 vth 0 1
vfm fm 0 pwl({step_pwl(FRACTIONS, stair_start, STAIR_US)})
bm imd 0 v=v(vth) * v(fm)
vmi imd im 0

* RTH COPY
brs rs 0 v=v(vth)
vrs rs r0 0
xrp1 r0 r1 0 rppd w=0.5u l=1133u
xrp2 r1 r2 0 rppd w=0.5u l=1133u
xrp3 r2 r3 0 rppd w=0.5u l=1133u
xrp4 r3 r4 0 rppd w=0.5u l=1133u
xrp5 r4 r5 0 rppd w=0.5u l=1133u
xrp6 r5 r6 0 rppd w=0.5u l=1133u
xrp7 r6 r7 0 rppd w=0.5u l=1133u
xrp8 r7 r8 0 rppd w=0.5u l=1133u
xrp9 r8 r9 0 rppd w=0.5u l=1133u
xrp10 r9 r10 0 rppd w=0.5u l=1133u
xrh1 r10 0 0 rhigh w=0.5u l=61u

* TRIM AND DISCHARGE CONTROLS
{trim_buffers("tr", code)}
{trim_buffers("tz", 0)}
vdlo dlo 0 0
vdhi dhi 0 {{vdd}}
xbdl dison dlo DRV 0 sg13g2_buf_1
xbdh disoff dhi DRV 0 sg13g2_buf_1

* FAST RAMP
vff ff 0 pwl(0 0 {settle}u 0 {settle + fast}u 1)
{driven_ramp("f", "ff", "tr")}
{driven_ramp("z", "ff", "tz")}
bp npd 0 v=v(vthc) * v(ff)
vqp npd np 0
xpc0 np 0 cap_cmim w=35.6u l=35.6u
{units}

* HELD RAMP AND IDLE SIDE
vfs fs 0 pwl(0 0 {settle}u 0 {settle + fast}u 0.5)
{driven_ramp("s", "fs", "tr")}
vqi nsi ni 0
xri VDD 0 ni nidle disoff {pins("tr")} badro_ramp

.save v(nf) v(vth) v(vbp) v(xbias.vbn) v(xmir.vcas) i(vqf) i(vqz) i(vqp) i(vqs) i(vqi) i(vmi) i(vrs)
.control
tran 10n {stop:.6g}u 0 50n
{chr(10).join(measures)}
meas tran vth_v avg v(vth) from={settle - 2}u to={settle}u
meas tran irs avg i(vrs) from={settle - 2}u to={settle}u
meas tran vbp_v avg v(vbp) from={settle - 2}u to={settle}u
meas tran vbn_v avg v(xbias.vbn) from={settle - 2}u to={settle}u
meas tran vcas_v avg v(xmir.vcas) from={settle - 2}u to={settle}u
meas tran qp integ i(vqp) from={settle}u to={settle + fast}u
meas tran qz integ i(vqz) from={settle}u to={settle + fast}u
meas tran qs avg i(vqs) from={settle + 2 * fast}u to={settle + hold}u
meas tran qi avg i(vqi) from={settle + 2 * fast}u to={settle + hold}u
echo "vth = $&vth_v"
echo "irth = $&irs"
echo "vbp = $&vbp_v"
echo "vbn = $&vbn_v"
echo "vcas = $&vcas_v"
echo "plates = $&qp"
echo "zero = $&qz"
echo "held = $&qs"
echo "idle = $&qi"
.endc
"""


def blocks(code):
    names = ["vth", "irth", "vbp", "vbn", "vcas", "plates", "zero", "held", "idle"]
    for index in range(len(FRACTIONS)):
        names += [f"level{index}", f"charge{index}", f"iramp{index}"]
    found = simulate("blocks", f"BADRO model blocks at code {code}", blocks_deck(code), names)
    count = len(FRACTIONS)
    levels = [found[f"level{index}"] for index in range(count)]
    charge = [found[f"charge{index}"] for index in range(count)]
    # A meter's current is counted from its + node through it: the ramp meters carry the
    # charging current forwards and the mirror's meter backwards.
    iramp = [-found[f"iramp{index}"] for index in range(count)]
    vth = found["vth"]
    rth = vth / found["irth"]
    leak = found["held"] + found["idle"]
    return {"vth": vth, "vbp": found["vbp"], "vbn": found["vbn"], "vcas": found["vcas"], "rth": rth, "levels": levels, "charge": charge,
            "iramp": iramp, "plates": found["plates"] / vth, "zero": found["zero"] / vth, "leak": leak}


# WAKE DECK
# A comparator that has slept for a half period wakes with its plus input held at 0 V by a meter,
# which takes the charge that its rising tail couples into a ramp as the ramp starts. It runs
# apart from the blocks deck, because its sleep and wake move vbp and so vth.
def wake_deck():
    settle, hold = SETTLE_US, HOLD_US
    return f"""{SUPPLIES}
{BIAS_MIRROR}
vmi im 0 0
vwk wkin 0 pwl(0 0 {settle}u 0 {settle + 0.001}u {{vdd}} {settle + hold}u {{vdd}} {settle + hold + 0.001}u 0)
xbwk idle wkin DRV 0 sg13g2_buf_1
vqw nw 0 0
xcw VDD 0 pd idle vbp nw vth ow badro_comp
cow ow 0 5f

.save i(vqw)
.control
tran 10n {settle + hold + WAKE_US + 0.5:.6g}u 0 50n
meas tran qw integ i(vqw) from={settle + hold}u to={settle + hold + WAKE_US}u
echo "wake = $&qw"
.endc
"""


# DELAY DECK
# The bias, mirror, both ramps, both comparators and the latch as in the macro, with its wire
# estimates, from release until B's first trip: the comparators see their real bias, threshold
# and ramp slope. The delay runs from a ramp crossing vth to the other side's dis falling, which
# starts the other ramp.
def delay_deck(code):
    return f"""{SUPPLIES}
{trim_buffers("trim", code)}
vok okin 0 0
xbok ok_raw okin DRV 0 sg13g2_buf_1
xbias VDD 0 pd vbp bias_ok badro_bias
xmir  VDD 0 pd rst vbp iramp vth badro_mirror
xra   VDD 0 iramp rampa dis_a {pins("trim")} badro_ramp
xrb   VDD 0 iramp rampb dis_b {pins("trim")} badro_ramp
xca   VDD 0 pd dis_a vbp rampa vth sa badro_comp
xcb   VDD 0 pd dis_b vbp rampb vth sb badro_comp
xlat  VDD 0 vdd_sw pd bias_ok sa sb dis_a dis_b clk rst ctl_clk ok_raw clk_ok badro_latch
cclk  clk 0 50f
cokf  clk_ok 0 50f
cctl  ctl_clk 0 10f
cw_vbp   vbp   0 30f
cw_vth   vth   0 20f
cw_iramp iramp 0 15f
cw_rampa rampa 0 10f
cw_rampb rampb 0 10f
cw_sa    sa    0 5f
cw_sb    sb    0 5f
cw_dis_a dis_a 0 10f
cw_dis_b dis_b 0 10f
cw_rst   rst   0 10f
cw_ok    bias_ok 0 5f

.save v(VDD) v(rampa) v(rampb) v(vth) v(sa) v(sb) v(dis_a) v(dis_b) v(bias_ok)
.control
* The run pauses at B's first trip and goes on for 1 us
stop when v(sb) > 0.8
tran 5n 200u 0 50n
let tend = time[length(time) - 1] + 1u
delete all
stop when time > $&tend
resume
meas tran vsup find v(VDD) at=5u
let half = vsup / 2
meas tran trel when v(bias_ok)=$&half rise=1
meas tran txa when v(rampa)=v(vth) rise=1 from=$&trel
meas tran tsa when v(sa)=$&half rise=1 from=$&trel
meas tran tdb when v(dis_b)=$&half fall=1 from=$&tsa
meas tran txb when v(rampb)=v(vth) rise=1 from=$&tdb
meas tran tsb when v(sb)=$&half rise=1 from=$&tdb
meas tran tda when v(dis_a)=$&half fall=1 from=$&tsb
let comp = (tsa - txa + tsb - txb) / 2
let latch = (tdb - tsa + tda - tsb) / 2
echo "comp = $&comp"
echo "latch = $&latch"
.endc
"""


# NOISE DECK
# .noise at the operating point just before a crossing. The mirror and the comparator take vbq,
# a source at vbp's running level, because .op can settle the reference in another state. In the
# noisy run the reference's noise reaches vbq through a 1 F cap, and the source holds vbq's DC
# level through a 1 MH choke: both pass every frequency of the spectrum. Coupled at DC, as
# through a VCVS, the reference made the .op fail at slow, and its transient stand-in left the
# cascodes off. Its nodes are set near the running
# ones, with the start-up stage on: x floats at DC, and with x high the reference's
# zero-current state is a solution too (it was, at slow). vcas is set too: its 5 nA sink
# charges 0.2 pF, and the transient that stands in for a failed .op ended with the cascodes still
# off at slow, vth at 48 mV. Or, for the quiet
# run, from a source alone, which leaves out the reference's noise. That noise moves Ith and
# Iramp together and cancels in their ratio below about 1/t_ramp. The mirror's ramp output is held at half of vth through a
# meter whose current a CCVS turns into a voltage, and one comparator's plus input is set to the
# level where o1 balances dm. Three spectra are written: the noise at vth, the noise at o1
# referred to the plus input (the threshold's noise through the minus input included), and the
# ramp current's, 1 V for 1 uA.
def noise_deck(vth, vbp, vbn, vcas, balance=None):
    """The quiet run finds the comparator's balance and writes all three spectra; the noisy run,
    given that balance, writes the threshold's alone."""
    quiet = balance is None
    prefix = "quiet" if quiet else "noisy"
    if quiet:
        source = f"vbq vbq 0 dc {vbp:.6g}"
        steps = """op
let low = v(vth) - 0.03
let high = v(vth) + 0.03
dc vin $&low $&high 0.0002
meas dc vbal when v(xc.o1)=v(xc.dm)
alter vin dc = $&vbal
set balance = $&vbal
op"""
    else:
        source = f"vbs vbs 0 dc {vbp:.6g}\nlbq vbs vbq 1e6\ncbq vbp vbq 1"
        steps = f"""alter vin dc = {balance:.6g}
op
set balance = {balance:.6g}"""
    spectra = f"""noise v(vth) vin dec 20 10 100meg
setplot previous
wrdata {prefix}_threshold.dat onoise_spectrum"""
    if quiet:
        spectra += f"""
noise v(xc.o1) vin dec 20 10 100meg
setplot previous
wrdata {prefix}_comparator.dat inoise_spectrum
noise v(hn) vin dec 20 10 100meg
setplot previous
wrdata {prefix}_ramp.dat onoise_spectrum"""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return f"""vdd VDD 0 {{vdd}}
vdrv DRV 0 {{vdd}}
vpdin pdin 0 0
.nodeset v(vbp)={vbp:.6g} v(xbias.vbn)={vbn:.6g} v(xbias.x)=0 v(xbias.y)={vdd} v(xbias.cok)={vdd}
+ v(xmir.vcas)={vcas:.6g} v(xbias.n1)=0 v(xbias.n2)={vdd} v(bias_ok)={vdd}
xbpd pd pdin DRV 0 sg13g2_buf_1
xbias VDD 0 pd vbp bias_ok badro_bias
vhin hin 0 0
xbh hold hin DRV 0 sg13g2_buf_1
xmir VDD 0 pd hold vbq im vth badro_mirror
cok bias_ok 0 5f
cw_vbp vbp 0 30f
cw_vth vth 0 20f
{source}
vmi im imx 0
vhalf imx 0 {vth / 2:.6g}
hmi hn 0 vmi 1e6
vin inp 0 dc {vth:.6g} ac 1
xc VDD 0 pd hold vbq inp vth out badro_comp
cout out 0 5f

.control
{steps}
let vth_op = v(vth)
echo "vth_op = $&vth_op"
echo "vbal = $balance"
set wr_singlescale
set wr_vecnames
{spectra}
.endc
"""


def read_spectrum(path, name):
    """Frequencies and densities from an ngspice wrdata file of one noise spectrum."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", name.lower()]:
        raise SimulationError(f"{path}: the header is not frequency {name}")
    try:
        rows = [(float(frequency), float(density)) for frequency, density in lines[1:]]
    except ValueError:
        raise SimulationError(f"{path}: a row is not two numbers") from None
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two frequencies")
    frequency = np.array([row[0] for row in rows])
    density = np.array([row[1] for row in rows])
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path}: frequencies must rise and every value be finite")
    return frequency, density


def noise(vth, vbp, vbn, vcas, balance=None):
    """Power densities from a noise deck (V^2/Hz, A^2/Hz) and the comparator's balance, in V."""
    prefix = "quiet" if balance is None else "noisy"
    found = simulate(f"noise_{prefix}", f"BADRO model noise, {prefix} reference", noise_deck(vth, vbp, vbn, vcas, balance),
                     ["vth_op", "vbal"])
    if abs(found["vth_op"] / vth - 1) > 0.02:
        raise SimulationError(f"the {prefix} noise deck's operating point has vth {found['vth_op']:.4g} V, "
                              f"not the running {vth:.4g} V")
    folder = Path(os.environ["SIGNOFF_DIR"])
    frequency, threshold = read_spectrum(folder / f"{prefix}_threshold.dat", "onoise_spectrum")
    spectra = {"frequency": frequency, "threshold": threshold ** 2, "balance": found["vbal"]}
    if balance is None:
        for part, name, scale in (("comparator", "inoise_spectrum", 1), ("ramp", "onoise_spectrum", 1e-6)):
            other, density = read_spectrum(folder / f"{prefix}_{part}.dat", name)
            if other.shape != frequency.shape or not np.allclose(other, frequency):
                raise SimulationError(f"{prefix}_{part}.dat: its frequencies are not the threshold's")
            spectra[part] = (density * scale) ** 2
    return spectra


def main():
    code = design.NOMINAL_CODE
    figures = blocks(code)
    delay = simulate("delay", f"BADRO model delay at code {code}", delay_deck(code), ["comp", "latch"])
    wake = simulate("wake", "BADRO model comparator wake", wake_deck(), ["wake"])
    corner = badro.Corner(levels_v=figures["levels"],
                          iramp_a=figures["iramp"], charge_c=figures["charge"], plates_f=figures["plates"],
                          leak_a=figures["leak"], delay_comp_s=delay["comp"], delay_latch_s=delay["latch"],
                          wake_c=wake["wake"])
    model_period = badro.period_s(corner)
    circuit_period = period("circuit", code)

    # JITTER ESTIMATE
    quiet = noise(figures["vth"], figures["vbp"], figures["vbn"], figures["vcas"])
    noisy = noise(figures["vth"], figures["vbp"], figures["vbn"], figures["vcas"], balance=quiet["balance"])
    ramp = badro.ramp_time_s(corner.levels_v, corner.charge_c, corner.iramp_a)
    capacitance = badro.capacitance_f(corner.levels_v, corner.charge_c)
    decision = badro.decision_noise_v(quiet["frequency"], quiet["comparator"], noisy["threshold"],
                                      quiet["threshold"], ramp, delay["comp"])
    integrated = badro.ramp_noise_v(quiet["frequency"], quiet["ramp"], ramp, capacitance)
    reset = badro.reset_noise_v(capacitance, float(os.environ["SIGNOFF_TEMP"]))
    crossing = badro.crossing_jitter_s(decision, integrated, reset, corner.iramp_a[-1] / capacitance)
    print(f"vth_v = {figures['vth']:.5g}")
    print(f"rth_mohm = {figures['rth'] * 1e-6:.5g}")
    print(f"iramp_na = {figures['iramp'][-1] * 1e9:.5g}")
    print(f"cap_pf = {badro.capacitance_f(figures['levels'], figures['charge']) * 1e12:.5g}")
    print(f"leak_pa = {figures['leak'] * 1e12:.4g}")
    print(f"wake_fc = {wake['wake'] * 1e15:.4g}")
    print(f"td_comp_us = {delay['comp'] * 1e6:.4g}")
    print(f"td_latch_ns = {delay['latch'] * 1e9:.4g}")
    unit = (badro.capacitance_f(figures["levels"], figures["charge"]) - figures["zero"]) / code
    print(f"unit_ratio = {unit / figures['zero']:.5g}")
    print(f"td_us = {(delay['comp'] + delay['latch']) * 1e6:.4g}")
    wake_s = badro.wake_time_s(wake["wake"], figures["iramp"][0])
    print(f"fixed_us = {(delay['comp'] + delay['latch'] - wake_s) * 1e6:.4g}")
    print(f"period_model_us = {model_period * 1e6:.6g}")
    print(f"period_circuit_us = {circuit_period * 1e6:.6g}")
    for name, value in badro.terms_s(corner).items():
        print(f"share_{name}_pct = {value / model_period * 100:.4g}")
    print(f"period_err_pct = {badro.period_error_pct(model_period, circuit_period):.4g}")
    print(f"decision_noise_uv = {decision * 1e6:.4g}")
    print(f"ramp_noise_uv = {integrated * 1e6:.4g}")
    print(f"reset_noise_uv = {reset * 1e6:.4g}")
    print(f"crossing_jitter_ns = {crossing * 1e9:.4g}")
    print(f"jitter_pct = {badro.cycle_jitter_pct(crossing, model_period):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, badro.ModelError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

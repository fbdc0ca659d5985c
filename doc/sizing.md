# Sizing from tables

Every device is sized from ngspice sweeps of sg13_lv, not from square-law equations. The sweeps
are in tables/ with the scripts that made them:

| table | script | what it holds |
|---|---|---|
| mos_gmid.csv | tables/mos_sweep.py | gm/ID, inversion coefficient and Vdsat against Vgs, nmos and pmos, L = 0.5 to 8 um, at tt, slow and fast |
| mos_specific.csv | tables/mos_sweep.py | slope factor n and the EKV specific current per square, IS = 2 n UT^2 mu Cox |
| stage_delay.csv | tables/stage_delay.py | delay of a two-stage PMOS-input comparator against its tail current at a 20 mV/us ramp |

The specific current is taken from the simulated gm/ID curve: n from its weak-inversion plateau,
and IS as the drain current where gm n UT / ID falls to 2 / (1 + sqrt(5)), its value at IC = 1.
This is the gm/ID and inversion-coefficient method of the analog-sizing dissertation abstract
(the dissertation on analog sizing in deep-submicron CMOS, its section on the gm/ID methodology
and the inversion coefficient). At tt and 27 C the tables give IS = 596 nA per square for nmos
and 210 nA for pmos at L = 8 um.

![gm/ID against IC](gmid_ic.png)

## The 50 nA reference

The beta multiplier has a diode of W/L = 1/8 um, eight such units on the other side (K = 8)
and 1.37 MOhm of rhigh. Three predictions of its current at tt, 27 C, from
`python3 tables/beta_multiplier.py`, against the transistors:

| method | current |
|---|---|
| square law, I = 2 (1 - 1/sqrt(K))^2 / (mu Cox W/L R^2), mu Cox from the table | 9.0 nA |
| weak inversion, I = n UT ln(K) / R | 44.2 nA |
| EKV with the table's IS and n (diode at IC 0.67) | 50.2 nA |
| ngspice, benches/startup.sp at tt (schematic, 2026-12-25) | 50.1 nA |

The devices sit in moderate inversion, where the square law is five times off and the
weak-inversion formula 12% low; the table's IS lands within 0.2%.

## Other blocks

- Mirror: the unit PMOS W/L = 0.6/8 um carries 50 nA at IC 3.1 (Vdsat 0.13 V by the table's 95%
  definition). The cascode bias diode runs at six times the unit's current density, which the
  table turns into 0.19 V of drain-source voltage for the unit at tt.
- Comparator: the table of delay against tail current gives 0.41 us at 40 nA and 0.29 us at
  80 nA, so the tail was set at 60 nA; the comparator's own bench gives 0.38 us at tt
  (`signoff sim signoff/badro.toml comp --corner tt`, schematic, 2026-12-25). The pair
  at IC 0.14 has gm/ID 29, and 3 x 3 um pair and 1.5 x 10 um load give an offset sigma of
  1.5 mV over 30 fixed-seed mismatch samples of the same bench (`--samples 30`).
- Leakage: the tables show a reverse short-channel effect in sg13_lv (IC = 1 at a lower |Vgs| for
  longer L), so the devices that must be off in power-down are of minimum length.

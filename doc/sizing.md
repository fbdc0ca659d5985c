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

- Mirror: the unit PMOS W/L = 2.2/24 um carries 52 nA at the same IC of about 3 as the first
  cut's 0.6/8 um, with 11 times the area for matching: the threshold over the ramp current has
  0.53% sigma over 30 fixed-seed samples on the drawn mirror (the threshold_ratio row in
  `.ci/run`, 2026-12-26). The cascodes (9.6/1 um) run in weak inversion with their bulk on
  their source, and their bias diode at 250 times their current density, so the units keep
  Vdsat + 50 mV at slow while the cascodes keep theirs at fast, 85 C, 1.08 V.
- Comparator: the table of delay against tail current gives 0.41 us at 40 nA and 0.29 us at
  80 nA. Each comparator sleeps while its ramp is held discharged (port idle, the ramp's dis),
  so it runs half of the time and its tail carries about twice what the table asks at 0.3 us
  for the same mean current (the device currents are in the comments of
  spice/badro_comp.spice, from benches/comp.sp). The tail is the copy
  of a local line whose gain comes from the reverse short-channel effect below, which keeps it
  nearly flat over the corners. The pair (four fingers of 3/4 um a side, 48 um2, IC 0.11,
  gm/ID 29) is sized for offset against the gate area that it hangs on the ramp, and the load
  (two fingers of 0.4/17 um a side, IC 2.6) for offset against the delay that its gate adds
  at dm. The offset is 0.94 mV sigma over 200 fixed-seed samples on the schematic and 0.977 mV
  over the 30 of comp_offset on the drawn cell, and the delay 0.332 / 0.255 / 0.259 us on the
  drawn cell (`.ci/run`, 2026-12-26).
- Leakage: the tables show a reverse short-channel effect in sg13_lv (IC = 1 at a lower |Vgs| for
  longer L), so the devices that must be off in power-down are of minimum length.

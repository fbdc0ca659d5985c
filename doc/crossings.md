# Crossing corners

The three corners of the specification pair slow transistors with slow passives, cold and low
supply, and fast with fast, hot and high. We also ran each block's shortest bench once at the
crossings that the ranges allow, to catch a block that works only where its parts move
together. The corners are defined in benches/crossings.toml.

| corner | MOS | R and C | temp | VDD |
|---|---|---|---|---|
| ss_cold_lo | ss | wcs | -20 C | 1.08 V |
| ss_cold_hi | ss | wcs | -20 C | 1.32 V |
| ff_hot_lo | ff | bcs | 85 C | 1.08 V |
| ss_passive_best | ss | bcs | 27 C | 1.2 V |
| ff_passive_worst | ff | wcs | 27 C | 1.2 V |
| sf_cold_lo | sf | typ | -20 C | 1.08 V |
| sf_hot_lo | sf | typ | 85 C | 1.08 V |
| fs_cold_lo | fs | typ | -20 C | 1.08 V |
| fs_hot_lo | fs | typ | 85 C | 1.08 V |

## Bias, mirror and ramp

`signoff sim benches/crossings.toml startup mirror ramp comp osc --corner <the nine> --samples 0
-j 8 --out build/crossings` (what `make crossings` runs), 2026-12-26, at the nominal code 26, every
analog block drawn and extracted.

| corner | bias settled (us) | bias_ok (us) | vth (V) | Iramp (nA) | Rth Ith/Iramp (MOhm) | unit Vsd (V) | cascode Vsd (V) | off-plate trail (%) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_lo | 7.62 | 41.7 | 0.200 | 30.5 | 6.56 | 0.174 | 0.707 | 3.53 to 4.72 |
| ss_cold_hi | 7.36 | 53.3 | 0.209 | 31.9 | 6.56 | 0.181 | 0.930 | 3.53 to 4.72 |
| ff_hot_lo | 3.66 | 7.8 | 0.520 | 96.8 | 5.37 | 0.384 | 0.176 | 4.40 to 6.08 |
| ss_passive_best | 4.42 | 15.1 | 0.393 | 73.8 | 5.33 | 0.262 | 0.545 | 4.22 to 5.62 |
| ff_passive_worst | 6.63 | 19.7 | 0.247 | 37.6 | 6.58 | 0.270 | 0.682 | 3.51 to 4.69 |
| sf_cold_lo | 6.09 | 17.8 | 0.211 | 35.5 | 5.93 | 0.215 | 0.654 | 3.84 to 5.12 |
| sf_hot_lo | 4.96 | 12.8 | 0.425 | 70.9 | 5.99 | 0.328 | 0.328 | 3.87 to 5.16 |
| fs_cold_lo | 6.11 | 23.0 | 0.226 | 38.1 | 5.93 | 0.196 | 0.658 | 3.82 to 5.09 |
| fs_hot_lo | 4.98 | 14.6 | 0.443 | 73.9 | 6.00 | 0.320 | 0.317 | 3.94 to 5.35 |

Every start-up settles within 8 us against the row's 100 us, and bias_ok comes at most 53 us
after enable (ss, cold, 1.32 V, where the PTAT copy that charges its timer is smallest). The
mirror's threshold stays between 0.20 and 0.52 V, inside the comparator's input range. An off
plate of the drawn trim array trails the ramp by 3.5 to 6%, where the schematic's trailed by
about 1%: its parasitic to VSS (0.4 to 0.8 fF a unit) divides with the unit cap. The spread
between bits is what the capacitance step of the ramp configuration and the tune bench judge,
and both stay under 1.2%.

## Comparator and whole circuit

Same run. The comparator bench runs it at its corner's own bias, threshold and ramp slope, and
its current is the mean over a period, half of which it sleeps; osc is the whole circuit at the
corner's supply, with the margins taken at 1.08 V.

| corner | comp delay (us) | comp current (nA) | f (kHz) | unit margin (mV) | cascode margin (mV) | vdd_sw droop (%) | vbp dip (uV) |
|---|---|---|---|---|---|---|---|
| ss_cold_lo | 0.256 | 121 | 27.46 | 55.8 | 613.4 | 5.4 | 38 |
| ss_cold_hi | 0.236 | 141 | 27.51 | 55.8 | 613.4 | 5.4 | 38 |
| ff_hot_lo | 0.265 | 127 | 39.70 | 188.9 | 33.3 | 7.7 | 30 |
| ss_passive_best | 0.208 | 179 | 40.37 | 92.1 | 325.1 | 6.5 | 29 |
| ff_passive_worst | **0.421** | 57 | 27.17 | 128.2 | 461.6 | 6.1 | 25 |
| sf_cold_lo | 0.202 | 172 | 33.14 | 94.7 | 558.5 | 6.1 | 28 |
| sf_hot_lo | 0.272 | 118 | 32.56 | 146.3 | 191.1 | 6.4 | 21 |
| fs_cold_lo | **0.406** | 48 | 32.72 | 73.2 | 563.5 | 6.0 | 31 |
| fs_hot_lo | 0.334 | 80 | 32.40 | 134.7 | 180.7 | 6.3 | 18 |

Every own row holds at every crossing except comp_delay, which two crossings still miss, by
less than before (0.455 and 0.481 us with the comparator that never slept):

- ff_passive_worst: worst-case resistors at 27 C make the reference current, and with it the
  tail, smallest.
- fs_cold_lo: slow PMOS and fast NMOS when cold. The local line's gain comes from two NMOS of
  unequal length, and fast NMOS give less of it.

The oscillator runs normally at both, the longer delay adds about 0.4% to the period, and the
one-shot trim removes it. The budget of 0.4 us holds at the three corners of the specification
with 5% to spare; the two crossings stay listed in signoff/pending.

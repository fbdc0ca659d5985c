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

`make crossings CROSSING_BENCHES="startup mirror ramp" CROSSING_OUT=build/crossings-blocks`
(`signoff sim benches/crossings.toml startup mirror ramp --samples 0`), 2026-12-25. The bias is
the drawn cell, extracted; the mirror and ramp are schematics, and the ramp bench's comparators
were the schematic.

| corner | bias settled (us) | bias_ok (us) | vth (V) | Iramp (nA) | Rth Ith/Iramp (MOhm) | unit Vsd (V) | cascode Vsd (V) | off-plate trail (%) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_lo | 7.62 | 41.7 | 0.200 | 30.5 | 6.56 | 0.174 | 0.707 | 0.87 to 0.93 |
| ss_cold_hi | 7.36 | 53.3 | 0.209 | 31.9 | 6.56 | 0.181 | 0.930 | 0.87 to 0.93 |
| ff_hot_lo | 3.66 | 7.75 | 0.520 | 96.8 | 5.37 | 0.384 | 0.176 | 1.15 to 1.62 |
| ss_passive_best | 4.42 | 15.1 | 0.393 | 73.8 | 5.33 | 0.262 | 0.545 | 1.04 to 1.12 |
| ff_passive_worst | 6.63 | 19.7 | 0.247 | 37.6 | 6.58 | 0.270 | 0.682 | 0.85 to 0.91 |
| sf_cold_lo | 6.09 | 17.8 | 0.211 | 35.5 | 5.93 | 0.215 | 0.654 | 0.94 to 1.01 |
| sf_hot_lo | 4.96 | 12.8 | 0.425 | 70.9 | 5.99 | 0.328 | 0.328 | 0.96 to 1.05 |
| fs_cold_lo | 6.11 | 23.0 | 0.226 | 38.1 | 5.93 | 0.196 | 0.658 | 0.92 to 0.98 |
| fs_hot_lo | 4.98 | 14.6 | 0.443 | 73.9 | 6.00 | 0.320 | 0.317 | 1.01 to 1.25 |

Every start-up settles within 8 us against the row's 100 us, and bias_ok comes at most 53 us
after enable (ss, cold, 1.32 V, where the PTAT copy that charges its timer is smallest). The
mirror's threshold stays between 0.20 and 0.52 V, inside the comparator's input range. The
off plates of the trim array trail the ramp by about 1% at every crossing, so the steps of the
trim move with the passives and not with the crossing.

## Comparator and whole circuit

`make crossings CROSSING_BENCHES="comp osc" CROSSING_OUT=build/crossings-core`, 2026-12-25, with
the bias and comparators drawn and extracted and the others as schematics, at code 24 (the
nominal code before it moved to 23). The comparator bench runs it at its corner's own bias,
threshold and ramp slope; osc is the whole circuit at 1.08 V and at the corner's supply.

| corner | comp delay (us) | comp current (nA) | f (kHz) | unit margin (mV) | cascode margin (mV) | vdd_sw droop (%) | vbp dip (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_lo | 0.393 | 91 | 26.80 | 57.7 | 613 | 4.2 | 0.23 |
| ss_cold_hi | 0.366 | 103 | 26.84 | 64.1 | 837 | 4.4 | 0.30 |
| ff_hot_lo | 0.266 | 149 | 39.82 | 190 | 35.4 | 7.0 | 0.46 |
| ss_passive_best | 0.272 | 150 | 40.09 | 99.7 | 431 | 6.0 | 0.39 |
| ff_passive_worst | **0.455** | 65 | 26.81 | 134 | 571 | 5.8 | 0.28 |
| sf_cold_lo | 0.295 | 136 | 32.44 | 96.6 | 560 | 5.6 | 0.26 |
| sf_hot_lo | 0.326 | 116 | 32.31 | 148 | 191 | 5.8 | 0.38 |
| fs_cold_lo | **0.481** | 53 | 32.33 | 74.8 | 562 | 5.5 | 0.21 |
| fs_hot_lo | 0.360 | 93 | 32.24 | 136 | 181 | 5.8 | 0.37 |

The margins are the osc bench's at 1.08 V where the corner has 1.2 or 1.32 V. Every own row
holds at every crossing except comp_delay, which two crossings miss:

- ff_passive_worst: worst-case resistors at 27 C make the reference current, and with it the
  whole tail, smallest (65 nA a comparator against 78 nA at tt).
- fs_cold_lo: slow PMOS and fast NMOS when cold. The local line's gain comes from two NMOS of
  unequal length, and fast NMOS give less of it, so the tail falls to 53 nA.

Neither is mended. The delay stays within 0.48 us and the oscillator runs normally, and a
longer delay adds at most 0.5% to the period, which the one-shot trim removes. The budget of
0.4 us holds at the three corners of the specification. A tail that does not follow the
reference would need a second reference; the case stays listed in signoff/pending.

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

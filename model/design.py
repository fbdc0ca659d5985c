"""Design constants of the trim, the period model's own figures at the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml model --corner tt` with every analog block extracted,
2026-12-26: the ramp node holds 2.5909 pF at code 26, and C(26) - C(0) over 26 codes gives the
unit ratio. The fixed time of each half period is the comparator and latch delay (0.334 us) less
the time that the waking comparator's charge saves (0.579 us), so it is negative. Code 26 is the
nearest to 32.768 kHz.
"""

NOMINAL_CODE = 26          # 32.75 kHz at typical
UNIT_RATIO = 0.011297      # x = Cu / (C0 + Cpar), model.unit_ratio
DELAY_S = -0.2453e-6       # td, each half period's fixed time, model.fixed_us

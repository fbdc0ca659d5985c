"""Design constants of the trim, the period model's own figures at the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml model --corner tt` with every analog block extracted,
2026-12-26: the ramp node holds 2.5866 pF at code 27, and C(27) - C(0) over 27 codes gives the
unit ratio. The fixed time of each half period is the comparator and latch delay (0.3339 us) less
the time that the waking comparator's charge saves (0.5793 us), so it is negative. Code 27 is the
nearest to 32.768 kHz.
"""

NOMINAL_CODE = 27          # 32.81 kHz at typical
UNIT_RATIO = 0.011444      # x = Cu / (C0 + Cpar), model.unit_ratio
DELAY_S = -0.2454e-6       # td, each half period's fixed time, model.fixed_us

"""Design constants of the trim, from the typical corner (tt, 1.2 V, 27 C)."""

NOMINAL_CODE = 24          # 32.768 kHz at typical
UNIT_RATIO = 0.0113        # x = Cu / (C0 + Cpar)
DELAY_S = 0.45e-6          # td, comparator and latch, each half period

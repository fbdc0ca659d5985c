"""Design constants of the trim, from the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml tune --corner tt` and `... wave --corner tt` on the
schematic, 2026-12-25: T(0) = 24.093 us, T(63) = 40.975 us, and 0.368 us from the ramp's
threshold crossing to the clk edge.
"""

NOMINAL_CODE = 24          # 32.741 kHz at typical
UNIT_RATIO = 0.01147       # x = Cu / (C0 + Cpar)
DELAY_S = 0.368e-6         # td, comparator and latch, each half period

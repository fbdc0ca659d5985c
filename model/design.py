"""Design constants of the trim, from the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml wave --corner tt --at code=K` on the schematic,
2026-12-25: T(0) = 24.071 us, T(24) = 30.504 us, T(63) = 40.917 us, and 0.341 us from the
ramp's threshold crossing to the clk edge at code 24. UNIT_RATIO follows from the slope
(T(63) - T(0)) / 63 and from T(24) with that delay.
"""

NOMINAL_CODE = 24          # 32.78 kHz at typical
UNIT_RATIO = 0.011425      # x = Cu / (C0 + Cpar)
DELAY_S = 0.341e-6         # td, comparator and latch, each half period

"""Design constants of the trim, from the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml tune wave --corner tt` with the bias and comparators
extracted, 2026-12-25: T(0) = 24.424 us, T(24) = 30.863 us and T(63) = 41.306 us, and 0.398 us
from the ramp's threshold crossing to the clk edge. UNIT_RATIO follows from the slope
(T(63) - T(0)) / 63 and from T(24) with that delay. Code 23 is then the nearest to 32.768 kHz.
"""

NOMINAL_CODE = 23          # 32.69 kHz at typical by these constants
UNIT_RATIO = 0.011337      # x = Cu / (C0 + Cpar)
DELAY_S = 0.398e-6         # td, comparator and latch, each half period

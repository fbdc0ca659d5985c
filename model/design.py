"""Design constants of the trim, from the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml tune --corner tt` on the schematic, 2026-12-25:
T(0) = 23.996 us, T(24) = 30.450 us and T(63) = 40.917 us; and from `... wave --corner tt`,
0.341 us from the ramp's threshold crossing to the clk edge at code 24. UNIT_RATIO follows
from the slope (T(63) - T(0)) / 63 and from T(24) with that delay.
"""

NOMINAL_CODE = 24          # 32.84 kHz at typical
UNIT_RATIO = 0.011516      # x = Cu / (C0 + Cpar)
DELAY_S = 0.341e-6         # td, comparator and latch, each half period

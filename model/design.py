"""Design constants of the trim, the period model's own figures at the typical corner (tt, 1.2 V, 27 C).

From `signoff sim signoff/badro.toml model --corner tt` with the bias and comparators extracted,
2026-12-25: the ramp node holds 2.4974 pF at code 23, and C(23) - C(0) over 23 codes gives the
unit ratio; the comparator and latch hand the current on 0.3966 us after a crossing. The tune
run on the same netlist gave 0.011337 and 0.398 us from T(0), T(24) and T(63) and the clk edges.
Code 23 is the nearest to 32.768 kHz.
"""

NOMINAL_CODE = 23          # 32.69 kHz at typical
UNIT_RATIO = 0.011339      # x = Cu / (C0 + Cpar), model.unit_ratio
DELAY_S = 0.3966e-6        # td, comparator and latch, each half period, model.td_us

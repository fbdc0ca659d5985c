Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases through it and reported faults they could show. A second reading of the plan added three
cases (S1 to S3). Each row below gives the failing case, its severity, what was done, and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At fast, 85 C, 1.08 V the threshold reaches about 0.58 V, so the cascode mirror and the
       comparator tail leave saturation and the period stops following R*C.
     - serious
     - Nominal threshold 0.30 V; mirror at IC about 3 with a wide-swing cascode; every stack
       budgeted at 0.18 V and 0.50 V.
     - drift row at fast, 85 C, 1.08 V; osc bench prints the mirror's drain-source margins.
   * - R2
     - From code 32 the binary trim lengthens the period by at most 1.27, short of what the fast
       corner needs.
     - serious
     - Nominal code 24 with T(24)/T(0) >= 1.25 and T(63)/T(24) >= 1.333.
     - trim_error at every corner; tune bench prints both reaches.
   * - R3
     - Four unswitched flip-flops can leak 10 to 40 nA at fast, 1.32 V, 85 C against a 20 nA
       power-down limit.
     - serious
     - Latch, driver and counter on vdd_sw behind a PMOS header; always-on clamps.
     - idd_pd at fast with the counter as kit-cell transistors (the counter alone leaks about
       140 nA there when powered).
   * - R4
     - At power-up with pd low, or when pd rises while clk is high, the flip-flops and the
       latch start in an unknown state and the count can be off by one.
     - serious
     - rst = pd or not bias_ok clears the latch and the counter; clk is held low during reset,
       so the first edge comes half a period after release.
     - own rows wake_ramp_count and wake_pulse_count (exactly eight edges).
   * - R5
     - Benches at the default maximum step cost 60 to 120 minutes of CI.
     - serious
     - Every transient sets its stop time and a 100 ns maximum step; periods are measured from
       the second edge; bench run times are listed in the README.
     - CI's own run time.
   * - R6
     - A 20 nA comparator output edge draws crowbar current in the latch input.
     - minor
     - The comparator's output chain is two inverters whose PMOS sides sit behind 100 nA and
       400 nA copies from vbp, with a held first stage once the chain has switched; 1.5 nA of
       edge current at tt (benches/comp.sp, schematic, 2026-12-25).
     - idd_active and its stretch row, from transients.
   * - R7
     - No rppd:rhigh ratio gives zero temperature coefficient, because the comparator delay falls
       as the PTAT bias rises.
     - minor
     - Rth is 97% rppd and 3% rhigh, chosen for the least drift over -20 to 85 C; the residual
       is recorded.
     - drift row.
   * - S1
     - While bias_ok is low the latch bit is cleared, so cap A charges during the bias settling;
       it can cross the threshold before bias_ok rises, and clk then rises as the counter leaves
       reset.
     - serious
     - dis_a and dis_b are held high by rst (pd or not bias_ok), so both caps stay discharged
       until every reset is released together.
     - wake_count and wake_time at every corner.
   * - S2
     - The tune bench measured only the carries 0 to 1 and 31 to 32, so a wrong bit 1 could give
       a 2% step unseen.
     - serious
     - The tune bench measures codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32 and 63 and reports the
       largest step over all six carries.
     - trim_step at every corner.
   * - S3
     - bias_ok detects the loop current, not the supply, so on a slow supply ramp with pd low
       clk_ok can rise before VDD reaches 1.08 V.
     - serious
     - The port table requires pd to stay high until VDD is within 1.08 to 1.32 V. No supply
       detector was added.
     - wake_ramp_count checks the edge count on a 1 ms ramp; frequency on a ramp is not judged.

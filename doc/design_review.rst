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
     - Nominal code 23 with T(23)/T(0) >= 1.25 and T(63)/T(23) >= 1.333 (1.253 and 1.350 at
       tt with the core extracted; the code was 24 until the comparator was drawn).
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
     - Every transient sets its stop time and a 100 ns maximum step; each stop time is no longer
       than its bench needs, the first period after release having been checked to be a settled
       one (D8); bench run times are listed in the README.
     - CI's own run time.
   * - R6
     - A 20 nA comparator output edge draws crowbar current in the latch input.
     - minor
     - The comparator's output chain is starved inverters whose PMOS sides sit behind limiters
       on a local bias line (D6), with a held first stage once the chain has switched; 1.8 nA of
       edge current at tt (benches/comp.sp, schematic comparator, 2026-12-25).
     - idd_active, its stretch row and idd_range, from transients.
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

The first whole circuit was reviewed the same way, on its schematic at the three corners, at
crossing corners, under fixed-seed mismatch and at inner nodes (D1 to D10). Figures in the fix
column are from the `.ci/run` of 2026-12-25, with the bias and comparators extracted, unless
they say otherwise; every row in the last column runs in that CI except make trim-mismatch and
make crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Every trim bit had the same switch stack, so at fast, 85 C the small off bits leak a
       larger share of their displacement current and stay partly connected; the carries step
       1.23 to 1.34% against 1.2%.
     - serious
     - Third attempt: one thick-oxide sg13_hv_nmos switch a bit, 2^i x 0.3 um wide, so leakage
       and RC per unit of capacitance are equal in every bit. Largest step 1.086 / 1.087 /
       1.084% at tt / slow / fast.
     - trim_step at every corner (tune bench).
   * - D2
     - The untrimmed frequency has about 3% sigma of mismatch, mostly the Ith/Iramp mirror; a
       draw 2 sigma slow at the slow corner needs more reach than the trim has.
     - serious
     - Mirror units 2.2/24 um at the same IC (0.56% sigma of Rth Ith/Iramp); comparator pair
       and load sized within the ramp's capacitance and the delay: 1.40 mV offset sigma on the
       schematic, 1.51 mV on the drawn cell, so comp_offset is pending. The trim at slow under
       10 samples stays within 0.53%.
     - own rows threshold_ratio and comp_offset (30 samples, tt); make trim-mismatch (slow,
       10 samples, outside CI).
   * - D3
     - The comparator bench fed a fixed 50 nA, 0.3 V and 20 mV/us; at its own corner's bias the
       delay was 0.42 to 0.59 us against 0.4 us.
     - serious
     - The bench takes its bias, threshold and ramp from the blocks at the corner; the tail is
       a small PTAT copy plus a nearly flat copy from a local line. 0.396 us at tt on the drawn
       cell; two crossings miss (doc/crossings.md, signoff/pending).
     - comp_delay at every corner, on the schematic (badro.toml) and on the drawn comparator
       (comp.toml).
   * - D4
     - vdd_sw fell 16 to 22% at every clk edge, also after clk_ok.
     - serious
     - 1.6 pF of cap_cmim on vdd_sw and a counter clock that stops once clk_ok is set; 7.6% at
       worst (fast).
     - own row vdd_sw_droop at every corner (osc bench).
   * - D5
     - The unit mirror devices kept 0.134 V of drain-source voltage at slow against a Vdsat
       of 0.13 to 0.17 V.
     - serious
     - Weak-inversion cascodes with their bulk on their source, a dense cascode-bias diode and
       vcas decoupled to VDD; 57.7 mV above Vdsat at slow, cascodes 35.3 mV at fast, 1.08 V.
     - own rows mirror_unit_margin (every corner) and mirror_cascode_margin (fast, 1.08 V).
   * - D6
     - Each trip pulled vbp down 12 to 23 mV through the output chain's limiters.
     - moderate
     - The output chain and the second-stage load run from local bias lines of the comparator;
       0.56 mV at worst (fast).
     - own row vbp_dip at every corner (osc bench).
   * - D7
     - The active current reached 0.87 uA at fast and only tt was judged.
     - moderate
     - An own row at every corner (0.928 uA at fast); the README gives the current over the
       range.
     - own row idd_range (current bench at every corner).
   * - D8
     - CI took 39 minutes on 8 cores against an aim of 30.
     - moderate
     - chgtol 1e-15 with trtol 1; stop times cut to what each bench needs, the first period
       after release checked to be a settled one, and the period benches stop after the second
       rising edge of clk. reltol 5e-5 against stalls under mismatch costs a quarter more CPU;
       with the model, logic and flow benches the whole run took 24 min 56 s.
     - CI's own time, in the README.
   * - D9
     - .ci/run installed with pip into the system Python, which Debian refuses.
     - moderate
     - A virtual environment under build/; the layout's environment is made from $PYTHON_EXE.
     - .ci/run on a clean clone with an empty HOME.
   * - D10
     - vth (6 MOhm) and vcas can pick up dis, clk and vdd_sw edges; benches feed VDD from an
       ideal source.
     - minor
     - In the drawn comparator, inn and vbp are kept away from the switching nets or shielded;
       the routing between blocks is not drawn yet and keeps its estimated loads. The
       supply-step bench feeds VDD through 100 Ohm: a 1.2 to 1.08 V step in 1 us pulls vth down
       20 mV, which recovers over about 10 us, so one period came 1.9% short at tt; the settled
       shift is about 0.6% a volt (`make datasheet`, 2026-12-25). No row limits a single period
       through a supply step; E5 sweeps the step's phase in the cycle.
     - drift on the extracted core; the datasheet's supply-step curve (doc/datasheet.md).

The landing with the bias and comparators drawn was read again, from a clean clone, at crossing
corners and under other fixed-seed draws (E1 to E6); the plan beyond the specification was read
for the drawn cells' faults (P4). Figures in the fix column are from runs of 2026-12-26 with
every analog block drawn and extracted: the clean-clone `.ci/run` for the rows it judges,
`make crossings` and `make trim-mismatch` for the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - comp_delay was 0.396 us at tt on the drawn comparator against 0.4 us, 31 ns a femtofarad on
       o1, and two crossings missed (0.481 and 0.455 us).
     - moderate
     - Each comparator sleeps while its ramp is discharged, so its tail carries about twice the
       current for the same mean supply current; the cell was redrawn and compacted (60.6 x 39.6
       um against 71.5 x 49.3 um). The delay is 0.332, 0.255 and 0.259 us at tt, slow and fast.
       At the crossings it fell to 0.421 us (ff_passive_worst) and 0.406 us (fs_cold_lo), still
       above 0.4 us, so that row stays in signoff/pending after this second attempt.
     - comp_delay at tt, slow and fast (badro.toml and comp.toml); make crossings.
   * - E2
     - The comparator offset sat at its 1.5 mV budget (1.506 and 1.477 mV over two draws of 30).
     - serious
     - Pair of 48 um2 a side and load fingers 0.4/17 um, written finger by finger as drawn: 0.94
       mV sigma over 200 samples on the schematic, 0.977 mV over the CI's 30 on the drawn cell.
     - comp_offset (30 samples, tt).
   * - E3
     - At slow one sample of ten needed code 1 of 63, so the trim's reach below the nominal code
       was nearly spent.
     - serious
     - C0 of 35.6 x 32 um moves the nominal code to 26, and the corners' own codes to 7 at slow
       and 51 at fast. Under 30 fixed-seed samples the one-shot trim chose codes 6 to 9 at slow
       and 49 to 53 at fast, every sample within 1% (worst 0.772% and 0.769%); a draw at three
       sigma of the untrimmed spread needs about code 4 at slow and 54 at fast, which leaves
       four codes of reach below and nine above.
     - make trim-mismatch (slow and fast, 30 samples, outside CI); trim_error at every corner.
   * - E4
     - The 1 pF filter on vth that met the jitter goal left the first period 0.5% short at fast.
     - moderate
     - Second attempt: 0.3 pF on vth, which settles in about 2.5 us while rst holds; the first
       period lies within 300 ppm of the second at every corner. The estimate is 0.098, 0.127 and 0.068% at tt, slow and fast, so the
       stretch row is still missed at slow and listed.
     - jitter (stretch), wake_first, trim_error.
   * - E5
     - A fast supply step shortened one period by 1.9%, with its phase in the cycle unswept.
     - moderate
     - The datasheet run records the step at phases 0, 0.25, 0.5 and 0.75 of the cycle at tt,
       after the 0.3 pF filter on vth: the worst period through the 120 mV fall is 2.81% short
       (phase 0) and through the 240 mV rise 3.12% long (phase 0.25); at slow one period through
       the rise is 5.08% long. Only the period in which the step lands moves (doc/datasheet.md,
       `make datasheet`, 2026-12-26). No row limits it; the datasheet tells the integrator.
     - make datasheet (supply_phase), outside CI.
   * - E6
     - make typical stopped on a fresh clone because the drawn cells were not built first.
     - serious
     - typical builds its Python environment, the netlists and the drawings, and the waveform comes
       from the osc run; the README's Use section opens with make typical and .ci/run.
     - both commands on a fresh clone with an empty HOME.
   * - P4
     - A circuit fault of a drawn cell patched only the schematic, so it failed LVS and never
       reached the simulation.
     - serious
     - mirror_cascode_bulk patches the mirror's drawing and schematic together, LVS matches, and
       the extraction carries the slip; the ramp's planted slip is drawn and written together too.
     - signoff's faults check (badro.toml and ramp.toml).

BADRO wake-up on a supply ramp: VDD rises over 1 ms with pd held low
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_pd=1n v_start=0 t_ramp=1m

.save v(pd) v(clk) v(clk_ok)
.control
set wr_singlescale
set wr_vecnames
* The run pauses 1 us after clk_ok rises; the stop time only bounds a run that never gets there.
stop when v(clk_ok) > 0.5
tran 10n 1.25m 0 100n
let tend = time[length(time) - 1] + 1u
delete all
stop when time > $&tend
resume
wrdata wake.dat v(pd) v(clk) v(clk_ok)
.endc
.end

BADRO wake-up: enable to clk_ok, the edges up to it, and the first period after it
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_pd=5u

.save v(pd) v(clk) v(clk_ok)
.control
set wr_singlescale
set wr_vecnames
* The run pauses at clk_ok and at each of the next four rising edges of clk, which the first
* period after clk_ok and a settled one need; the stop time only bounds a run that never gets there.
stop when v(clk_ok) > 0.5
tran 10n 540u 0 100n
let edge = 0
while edge < 4
  delete all
  stop when v(clk) < 0.2
  resume
  delete all
  stop when v(clk) > 0.8
  resume
  let edge = edge + 1
end
wrdata wake.dat v(pd) v(clk) v(clk_ok)
.endc
.end

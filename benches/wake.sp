BADRO wake-up: enable to clk_ok, the edges up to it, and the first period after it
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_pd=5u

.save v(pd) v(clk) v(clk_ok)
.control
set wr_singlescale
set wr_vecnames
tran 10n 540u 0 100n
wrdata wake.dat v(pd) v(clk) v(clk_ok)
.endc
.end

BADRO wake-up waveforms for the datasheet: pd, bias_ok, clk and clk_ok from enable to past clk_ok
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_pd=5u

* wake.dat keeps the columns that wake_post reads; wake_wave.dat adds bias_ok for the plot.
* 500 us holds four rising edges after clk_ok at slow (clk_ok at 320 us, 37 us periods).
.save v(pd) v(clk) v(clk_ok) v(xdut.bias_ok)
.control
set wr_singlescale
set wr_vecnames
tran 10n 500u 0 100n
wrdata wake.dat v(pd) v(clk) v(clk_ok)
wrdata wake_wave.dat v(pd) v(xdut.bias_ok) v(clk) v(clk_ok)
.endc
.end

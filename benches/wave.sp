BADRO waveforms at the nominal code for the datasheet plot
.include ../spice/badro.spice
.include fixture.inc
.include code.inc

.save v(clk) v(clk_ok) v(xdut.rampa) v(xdut.rampb) v(xdut.vth)
.control
set wr_singlescale
set wr_vecnames
tran 10n 170u 0 100n
wrdata wave.dat v(xdut.rampa) v(xdut.rampb) v(xdut.vth) v(clk)
.endc
.end

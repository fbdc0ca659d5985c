BADRO wake-up after pd is pulsed while clk is high
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_pd=5u

* A first run finds the middle of the first high phase of clk; the second run is the same up to
* there, pulses pd high for 2 us, and runs on past clk_ok.
.save v(pd) v(clk) v(clk_ok) v(half)
vhalf half 0 {vdd / 2}
.control
set wr_singlescale
set wr_vecnames
tran 10n 90u 0 100n
meas tran rise1 when v(clk)=v(half) rise=1
meas tran fall1 when v(clk)=v(half) fall=1
let middle = (rise1 + fall1) / 2
let back = middle + 2u
alterparam t_off = $&middle
alterparam t_back = $&back
reset
tran 10n 560u 0 100n
wrdata wake.dat v(pd) v(clk) v(clk_ok)
.endc
.end

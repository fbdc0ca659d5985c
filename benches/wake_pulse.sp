BADRO wake-up after pd is pulsed while clk is high
.include ../spice/badro.spice
.include fixture.inc
.include code.inc
.param t_pd=5u

* A first run, which pauses as the first high phase of clk ends, finds its middle; the second run
* is the same up to there, pulses pd high for 2 us, and runs on past clk_ok.
.save v(pd) v(clk) v(clk_ok) v(half)
vhalf half 0 {vdd / 2}
.control
set wr_singlescale
set wr_vecnames
stop when v(clk) > 0.8
tran 10n 90u 0 100n
delete all
stop when v(clk) < 0.2
resume
meas tran rise1 when v(clk)=v(half) rise=1
meas tran fall1 when v(clk)=v(half) fall=1
let middle = (rise1 + fall1) / 2
let back = middle + 2u
alterparam t_off = $&middle
alterparam t_back = $&back
reset
* The run pauses at clk_ok and at each of the next four rising edges of clk, which the first
* period after clk_ok and a settled one need; the stop time only bounds a run that never gets there.
delete all
stop when v(clk_ok) > 0.5
tran 10n 560u 0 100n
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

BADRO threshold resistors in .noise: output noise of a lone rppd and rhigh against 4kTR
* Each resistor is fed from a noiseless source through a noiseless 1e15 Ohm, so the noise at its
* top is its own. A plain 100 kOhm resistor, whose noise is 4kTR at the run's temperature, is the
* reference: each ratio must be near 1 for the jitter estimate to count Rth's thermal noise.
vin in 0 dc {vdd / 4} ac 1
rsp in tp 1e15 noisy=0
xrp tp 0 0 rppd w=0.5u l=1133u
rsh in th 1e15 noisy=0
xrh th 0 0 rhigh w=0.5u l=61u
rsr in tr 1e15 noisy=0
rref tr 0 100k
.control
op
let rp = v(tp) / ((v(in) - v(tp)) / 1e15)
let rh = v(th) / ((v(in) - v(th)) / 1e15)
set rpv = $&rp
set rhv = $&rh
noise v(tr) vin lin 11 1k 2k
set reference = $&onoise_total
noise v(tp) vin lin 11 1k 2k
let rppd_ratio = onoise_total / $reference / sqrt($rpv / 100k)
echo "rppd_ratio = $&rppd_ratio"
noise v(th) vin lin 11 1k 2k
let rhigh_ratio = onoise_total / $reference / sqrt($rhv / 100k)
echo "rhigh_ratio = $&rhigh_ratio"
let rppd_kohm = $rpv / 1k
let rhigh_kohm = $rhv / 1k
echo "rppd_kohm = $&rppd_kohm"
echo "rhigh_kohm = $&rhigh_kohm"
.endc
.end

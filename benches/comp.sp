badro_comp alone: offset, delay, edge, supply charge and power-down leakage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TIMING
* An offset ramp first, then from t0 two periods of the oscillator's 20 mV/us ramp, each
* reset once out rises and held at 0 V for the rest of its period, then power-down.
.param vth=0.3 sl=0.02 tper=30.5u t0=40u
.param tc={vth / sl * 1u} th={tc + 2u} tpd={t0 + 2 * tper + tc + 3u}
.param ta={1u + (vth - 8m) / 0.08 * 1u}

* SUPPLIES
* The fixtures and the load have a supply of their own, so i(vdd) is the comparator's alone.
vdd VDD 0 {vdd}
vfx VFX 0 {vdd}

* BIAS FIXTURE
* A unit PMOS diode on 50 nA gives vbp, as the bias block does; in power-down the sink stops
* and a switch pulls vbp to the supply.
ib vbp 0 pwl(0 50n {tpd} 50n {tpd + 1n} 0)
xpb vbp vbp VFX VFX sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpu vbp pdbf VFX VFX sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi pdbf pd VFX 0 sg13g2_inv_1
cvbp vbp 0 30f
vmb vbp vbpc 0
vpds pds 0 pwl(0 0 {tpd} 0 {tpd + 1n} {vdd})
rpd pds pd 10k
vmp pd pdc 0

* THRESHOLD
* An ideal source behind the 6 MOhm of Rth
vinn inns 0 {vth}
rinn inns inn 6meg

* RAMP AND ITS RESET
* Held at 0 V for the first microsecond, then 2.5 pF charged at 80 mV/us to 8 mV below vth,
* at 1 mV/us through the offset crossing, then at the oscillator's slope. The discharge path
* opens when out rises (through the load inverter) or while the hold pulse is high; it is a
* stack, so its leakage at fast, 85 C stays well below the 2.5 nA of the slow ramp.
cr inp 0 2.5p
ir 0 inp pwl(0 0 1u 0 {1u + 1n} 200n {ta} 200n {ta + 1n} 2.5n {t0} 2.5n {t0 + 1n} {sl * 2.5p * 1e6})
xsw1 inp dis sw 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw2 sw dis rsw 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
rsw rsw 0 1k
vhold holds 0 pwl(0 {vdd} 1u {vdd} {1u + 1n} 0 {t0 - 5u} 0 {t0 - 5u + 1n} {vdd} {t0} {vdd} {t0 + 1n} 0
+ {t0 + th} 0 {t0 + th + 1n} {vdd} {t0 + tper} {vdd} {t0 + tper + 1n} 0
+ {t0 + tper + th} 0 {t0 + tper + th + 1n} {vdd})
xbh holdb holds VFX 0 sg13g2_inv_1
xdis dis outb holdb VFX 0 sg13g2_nand2_1

* COMPARATOR AND LOAD
* The load is the latch input: 5 fF and an inverter of 0.6/0.13 and 0.3/0.13 um.
xdut VDD 0 pdc vbpc inp inn out badro_comp
cl out 0 5f
xlp outb out VFX VFX sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xln outb out 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.save v(inp) v(inn) v(out) i(vdd) i(vmb) i(vmp)
.tran 1n {tpd + 10u} 0 100n

* OFFSET
* inp where out rises on the 1 mV/us ramp, less vth; it holds the delay at that slope too
.meas tran vtrip find v(inp) when v(out)={vdd / 2} rise=1
.meas tran vos_mv param='(vtrip - vth) * 1e3'

* DELAY
* From inp crossing vth to out crossing VDD/2, in the second period
.meas tran tx when v(inp)={vth} rise=1 td={t0 + tper}
.meas tran tr when v(out)={vdd / 2} rise=1 td={t0 + tper}
.meas tran td_us param='(tr - tx) * 1e6'
.meas tran tinf when v(inp)={vth} fall=1 td={t0 + tper}
.meas tran tf when v(out)={vdd / 2} fall=1 td={t0 + tper}
.meas tran td_fall_us param='(tf - tinf) * 1e6'

* EDGE
.meas tran t10 when v(out)={0.1 * vdd} rise=1 td={t0 + tper}
.meas tran t90 when v(out)={0.9 * vdd} rise=1 td={t0 + tper}
.meas tran edge_ns param='(t90 - t10) * 1e9'

* SUPPLY CURRENT
* Over the whole second period, and in its quiet part after out has fallen. Their difference
* is the charge of both edges, as an average current.
.meas tran iper avg i(vdd) from={t0 + tper} to={t0 + 2 * tper}
.meas tran idd_na param='-iper * 1e9'
.meas tran iq avg i(vdd) from={t0 + tper + tc + 1.5u} to={t0 + 2 * tper - 0.5u}
.meas tran idd_static_na param='-iq * 1e9'
.meas tran edges_na param='(iq - iper) * 1e9'

* POWER-DOWN
* Everything the comparator draws from VDD, vbp and pd, 5 to 10 us after pd rises
.meas tran il avg i(vdd) from={tpd + 5u} to={tpd + 10u}
.meas tran ilb avg i(vmb) from={tpd + 5u} to={tpd + 10u}
.meas tran ilp avg i(vmp) from={tpd + 5u} to={tpd + 10u}
.meas tran pd_leak_na param='(ilb + ilp - il) * 1e9'
.end

.subckt badro_comp VDD VSS pd vbp inp inn out

* CURRENT SOURCES
* Copies of the unit at vbp (0.6/8 um, 50 nA): IC 3.2, Vdsat 0.13 V at tt. Only the tail
* runs in the quiet state; the others conduct during an edge or while out is high.
xpt tail vbp VDD VDD sg13_lv_pmos w=0.72u l=8u as=0.245p ad=0.245p ps=2.12u pd=2.12u   ; tail 60 nA, 0.28 V left at 0.55 V in, fast, 1.08 V
xp4 o2 vbp VDD VDD sg13_lv_pmos w=0.24u l=8u as=0.082p ad=0.082p ps=1.16u pd=1.16u     ; 20 nA, second-stage load
xpfl af vbp VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; 12.5 nA, feedback limit
xl1 a1 vbp VDD VDD sg13_lv_pmos w=1.2u l=8u as=0.408p ad=0.408p ps=3.08u pd=3.08u      ; 100 nA, s1 limit
xl2 a2 vbp VDD VDD sg13_lv_pmos w=4.8u l=8u as=1.632p ad=1.632p ps=10.28u pd=10.28u    ; 400 nA, s2 limit

* INPUT PAIR
* Bulk at VDD: the gate couples to the well rather than to the tail, which follows the ramp,
* so less of the ramp kicks back into inn and its 6 MOhm
xp1 c1 inp tail VDD sg13_lv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; 30 nA, IC 0.14, gm/ID 29; sigma 1.0 mV
xp2 c2 inn tail VDD sg13_lv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; matched to xp1

* CASCODES
* Gates at VSS: both pair drains sit one Vsg up, and xp2's drain is off o1
xc1 dm VSS c1 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; IC 0.28, gm/ID 26
xc2 o1 VSS c2 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; matched to xc1

* MIRROR LOAD
* Fingers 0.3 um wide, as wide as xn3: their narrow-width thresholds move together, so xn3
* trips within 3 mV below to 40 mV above dm at every corner
xn1 dm dm VSS VSS sg13_lv_nmos w=1.5u l=10u ng=5 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; 30 nA, IC 0.34, gm/ID 26; sigma 1.3 mV
xn2 o1 dm VSS VSS sg13_lv_nmos w=1.5u l=10u ng=5 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; matched to xn1

* SECOND STAGE
xn3 o2 o1 VSS VSS sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; 20 nA at IC 0.09, gm/ID 30; 6 nA off at fast, 85 C

* HOLD
* Once y2 falls, o1 is held up until the ramp resets. Fed from y2, not o2: o2 sags with
* xn3's leakage at fast, 85 C, and feedback from it would trip the stage early.
xpf o1 y2 af VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; switch, IC 0.4 at 12.5 nA

* OUTPUT CHAIN
* Starved inverters, about fourfold a stage: with the PMOS side behind its limiter, a slow
* edge of o2 or y1 draws no more than 100 nA or 400 nA through both devices
xs1p y1 o2 a1 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; long: 0.1 nA off at fast, 85 C
xs1n y1 o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; short: 0.5 nA off at fast, 85 C
xs2p y2 y1 a2 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; as xs1p
xs2n y2 y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as xs1n, off while out is low
xs3p out y2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 1.2 ns rise into the latch input
xs3n out y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; fall under 1 ns

* POWER-DOWN
* vbp is at VDD, so every source is off. o2 goes low, which leaves xn3 no drain voltage to
* leak across; y1 low, y2 high, out low.
xpdp pdb pd VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; pd inverter, long PMOS off in pd
xpdn pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.5 nA off while running, fast, 85 C
xpd2 o2 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; o2 low in pd
xpd4 y1 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; y1 low in pd
xpd3 y2 pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; y2 high in pd, so out is low
.ends badro_comp

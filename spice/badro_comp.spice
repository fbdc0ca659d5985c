.subckt badro_comp VDD VSS pd vbp inp inn out

* CURRENT SOURCES
* Unit at vbp: 0.6/8 carries 50 nA; all sit at IC 3.2, Vdsat 0.13 V (tt)
xpt tail vbp VDD VDD sg13_lv_pmos w=0.72u l=8u as=0.245p ad=0.245p ps=2.12u pd=2.12u   ; tail 60 nA, needs 0.25 V at 0.55 V in, 1.08 V
xp4 o2 vbp VDD VDD sg13_lv_pmos w=0.24u l=8u as=0.082p ad=0.082p ps=1.16u pd=1.16u     ; 20 nA pull-up, flows only after the trip
xpfl af vbp VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; 12.5 nA feedback limit
xl1 a1 vbp VDD VDD sg13_lv_pmos w=0.72u l=8u as=0.245p ad=0.245p ps=2.12u pd=2.12u     ; 60 nA limit, s1 crowbar
xl2 a2 vbp VDD VDD sg13_lv_pmos w=4.8u l=8u as=1.632p ad=1.632p ps=10.28u pd=10.28u    ; 400 nA limit, s2 crowbar

* INPUT PAIR
* Bulk at VDD: the gate couples to the well, not to the moving tail (less kick into inn)
xp1 c1 inp tail VDD sg13_lv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; 30 nA, IC 0.14, gm/ID 29; sigma 1.0 mV pair
xp2 c2 inn tail VDD sg13_lv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; matched to xp1

* CASCODES
* Gates at VSS: the pair drains sit at one Vsg (0.44 V tt), p2 drain cap off o1
xc1 dm VSS c1 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; IC 0.28, gm/ID 26
xc2 o1 VSS c2 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; matched to xc1

* MIRROR LOAD
* Fingers of 0.3 um: xn3 below is one such width, so its trip tracks dm at every corner
xn1 dm dm VSS VSS sg13_lv_nmos w=1.8u l=10u ng=6 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; 30 nA, IC 0.28, gm/ID 27; sigma 1.1 mV
xn2 o1 dm VSS VSS sg13_lv_nmos w=1.8u l=10u ng=6 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; matched to xn1

* SECOND STAGE
xn3 o2 o1 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; trips at dm + 25 mV (tt), IC 0.11 at 20 nA

* FEEDBACK
* o2 falling pushes o1 up: a snap once the trip starts, and a hold until the ramp resets
xpf o1 y2 af VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; switch, IC 0.4 at 12.5 nA

* OUTPUT CHAIN
* Starved inverters: each PMOS side sits behind its limiter, so no edge of o2 or y1,
* however slow, draws more than 60 nA or 400 nA through both devices
xs1p y1 o2 a1 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; long: 0.1 nA off at fast, 85 C
xs1n y1 o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; short: halo, 0.5 nA off at fast, 85 C
xs2p y2 y1 a2 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2n y2 y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs3p out y2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 1.4 ns rise into 5 fF and the latch gate
xs3n out y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; holds out low

* POWER-DOWN
* vbp is at VDD: every source is off. o2 goes low so xn3 sees no drain voltage, y1 low,
* y2 high, out low
xpdp pdb pd VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdn pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd2 o2 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd4 y1 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd3 y2 pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends badro_comp

.subckt badro_mirror VDD VSS pd hold vbp iramp vth

* CASCODE BIAS
* A 5 nA copy sets an NMOS sink that pulls the same current through a long PMOS diode. The
* diode runs at about six times the unit's current density, so vcas sits one Vdsat plus a
* margin below vbp and the mirror devices stay just in saturation (wide-swing cascode).
xpa  na vbp VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; 5 nA, IC 3 like the unit
xna  na na foot VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; IC 0.1, gm/ID 28
xnb  vcas na foot VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; sink matched to xna
xpc1 vcas vcas c1 VDD sg13_lv_pmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; diode of four in series, L 96 um
xpc2 c1 vcas c2 VDD sg13_lv_pmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; IC about 18, |Vgs| 0.64 V at tt
xpc3 c2 vcas c3 VDD sg13_lv_pmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpc4 c3 vcas VDD VDD sg13_lv_pmos w=0.15u l=24u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnpd na pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; sink off in pd

* POWER-DOWN FOOT
* A long NMOS off at VDD leaks about 8 nA per um at fast, 85 C, so the sink pair stands on a
* minimum-length switch that pdb opens in power-down.
xpib pdb pd VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnib pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnft foot pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 2 kOhm on, 0.1 nA off

* RAMP CURRENT
xpr  nr vbp VDD VDD sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; unit, 50 nA, IC 3.1, Vdsat 0.13 V
xprc iramp vcas nr VDD sg13_lv_pmos w=2.4u l=8u as=0.816p ad=0.816p ps=5.48u pd=5.48u   ; cascode, IC 0.8, Vdsat 0.09 V

* HOLD
* While rst holds both caps discharged, neither steering switch is on. The ramp current is sunk
* here so that iramp sits at 0 V, like the discharged cap that it meets at release, instead of
* floating to VDD on leakage.
xnh1 iramp hold nh VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; stacked: 0.03 nA off
xnh2 nh hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* THRESHOLD CURRENT
xpt  nt vbp VDD VDD sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; matched to xpr, Ith = Iramp
xptc vth vcas nt VDD sg13_lv_pmos w=2.4u l=8u as=0.816p ad=0.816p ps=5.48u pd=5.48u     ; matched to xprc

* THRESHOLD RESISTOR
* Rth = 6.0 MOhm: 97% rppd (+170 ppm/K) and 3% rhigh (-2300 ppm/K), about +95 ppm/K in all.
* That offsets the comparator delay, which falls as the PTAT bias rises (tables/stage_delay.csv).
xrp1 vth r1 VSS rppd w=0.5u l=1133u    ; 582 kOhm each, ten in series: 5.82 MOhm
xrp2 r1 r2 VSS rppd w=0.5u l=1133u
xrp3 r2 r3 VSS rppd w=0.5u l=1133u
xrp4 r3 r4 VSS rppd w=0.5u l=1133u
xrp5 r4 r5 VSS rppd w=0.5u l=1133u
xrp6 r5 r6 VSS rppd w=0.5u l=1133u
xrp7 r6 r7 VSS rppd w=0.5u l=1133u
xrp8 r7 r8 VSS rppd w=0.5u l=1133u
xrp9 r8 r9 VSS rppd w=0.5u l=1133u
xrp10 r9 r10 VSS rppd w=0.5u l=1133u
xrh1 r10 VSS VSS rhigh w=0.5u l=61u    ; 180 kOhm
.ends badro_mirror

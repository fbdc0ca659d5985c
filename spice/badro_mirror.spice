.subckt badro_mirror VDD VSS pd hold vbp iramp vth

* CASCODE BIAS
* A 5 nA copy sets an NMOS sink that pulls the same current through a long PMOS diode. The
* diode runs at 250 times the cascodes' current density, all in weak to moderate inversion, so
* the units keep Vdsat + 50 mV at slow, -20 C while the cascodes stay saturated at fast, 85 C,
* 1.08 V with vth at 0.52 V. A strong-inversion diode spread that margin twice as much.
xpa  na vbp VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; 5 nA, 1/10 of the unit's W/L
xna  na na foot VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; IC 0.1, gm/ID 28
xnb  vcas na foot VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; sink matched to xna
xpcd vcas vcas ncd VDD sg13_lv_pmos w=0.3u l=78u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; diode, IC 6, |Vgs| 0.66 V at tt
xpcs ncd pd VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u     ; diode cut in pd, 2 mV at 5 nA
xccas vcas VDD cap_cmim w=11.5u l=11.5u                                                 ; 0.2 pF: a swap kicks vcas under 1.5 mV
xnpd na pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; sink off in pd

* vcas is held at VSS in pd and the diode pulls it up at enable within about a microsecond,
* where the 5 nA sink alone would need tens of microseconds to pull it down from VDD.
xncl vcas pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* POWER-DOWN FOOT
* A long NMOS off at VDD leaks about 8 nA per um at fast, 85 C, so the sink pair stands on a
* minimum-length switch that pdb opens in power-down.
xpib pdb pd VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnib pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnft foot pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 2 kOhm on, 0.1 nA off

* RAMP CURRENT
* Units of 53 um2 at IC 2.6 (gm/ID 14) put Ith/Iramp at 0.61% sigma (30 samples at tt).
* Cascode bulks sit on their sources, in wells of their own, so body effect does not eat
* the units' margin.
xpr  nr vbp VDD VDD sg13_lv_pmos w=2.2u l=24u as=0.748p ad=0.748p ps=5.08u pd=5.08u     ; unit, 52 nA, Vdsat 0.15 V
xprc iramp vcas nr nr sg13_lv_pmos w=9.6u l=1u as=3.264p ad=3.264p ps=19.88u pd=19.88u  ; cascode, IC 0.025, Vdsat 0.1 V

* HOLD
* While rst holds both caps discharged, neither steering switch is on. The ramp current is sunk
* here so that iramp sits at 0 V, like the discharged cap that it meets at release, instead of
* floating to VDD on leakage.
xnh1 iramp hold nh VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; stacked: 0.03 nA off
xnh2 nh hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* THRESHOLD CURRENT
xpt  nt vbp VDD VDD sg13_lv_pmos w=2.2u l=24u as=0.748p ad=0.748p ps=5.08u pd=5.08u     ; matched to xpr, Ith = Iramp
xptc vth vcas nt nt sg13_lv_pmos w=9.6u l=1u as=3.264p ad=3.264p ps=19.88u pd=19.88u    ; matched to xprc

* THRESHOLD FILTER
* 0.3 pF on vth puts its pole near 60 kHz with the comparators' inputs, so they see less of Rth's
* and Ith's noise (cycle jitter 0.135% against 0.157% at slow, schematic). It settles in 2.5 us
* while rst holds, so the first period after release keeps its accuracy: 1 pF left it 0.5% short
* at fast.
xcf vth VSS cap_cmim w=14.1u l=14.1u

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

.subckt badro_comp VDD VSS pd vbp inp inn out

* INPUT STAGE
* PMOS pair in weak inversion for a low |Vgs|: the inputs reach 0.55 V at fast, 1.08 V. The
* gate-grounded PMOS cascodes keep the pair's drains at one level whichever way it tips.
xpt tail vbp VDD VDD sg13_lv_pmos w=0.72u l=8u as=0.245p ad=0.245p ps=2.12u pd=2.12u       ; 60 nA, IC 3.1 like the unit
xp1 c1 inp tail VDD sg13_lv_pmos w=3.5u l=3.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u         ; IC 0.14, gm/ID 28, 12 um^2 for offset
xp2 c2 inn tail VDD sg13_lv_pmos w=3.5u l=3.5u as=1.19p ad=1.19p ps=7.68u pd=7.68u         ; matched to xp1
xc1 d1 VSS c1 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; cascode, gate at VSS
xc2 out1 VSS c2 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 d1 d1 VSS VSS sg13_lv_nmos w=2.4u l=8u as=0.816p ad=0.816p ps=5.48u pd=5.48u           ; mirror load, IC 0.17, gm/ID 27
xn2 out1 d1 VSS VSS sg13_lv_nmos w=2.4u l=9u as=0.816p ad=0.816p ps=5.48u pd=5.48u         ; 1 um longer than xn1: a built-in offset that advances the trip

* SECOND STAGE
* The 20 nA load makes a slow rising edge on out2; the feedback PMOS below turns that into a
* snap once out2 starts to fall.
xn3 out2 out1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.68u pd=1.68u    ; short L: little leakage at fast, 85 C
xp4 out2 vbp VDD VDD sg13_lv_pmos w=0.24u l=8u as=0.082p ad=0.082p ps=1.16u pd=1.16u       ; 20 nA load

* REGENERATION
* A falling out2 turns on xpf, which adds up to 12 nA to out1 and pulls out2 further down. The
* limiter bounds the feedback current.
xpfl pfs vbp VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; 12 nA limiter
xpf out1 out2 pfs VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT CHAIN
* Each inverter's PMOS side is limited by a copy from vbp, about tenfold a stage (60 nA, then
* 400 nA), so a slow input edge costs bounded crowbar charge and the last stage switches in a
* few ns. The limiters carry no current once their stage has settled.
xl1 a1 vbp VDD VDD sg13_lv_pmos w=0.72u l=8u as=0.245p ad=0.245p ps=2.12u pd=2.12u         ; 60 nA limiter
xs1p y1 out2 a1 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs1n y1 out2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xl2 a2 vbp VDD VDD sg13_lv_pmos w=4.8u l=8u as=1.632p ad=1.632p ps=10.28u pd=10.28u        ; 400 nA limiter
xs2p y2 y1 a2 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2n y2 y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs3p out y2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; drives the latch input
xs3n out y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* POWER-DOWN
* vbp is at VDD in power-down, so every limiter is off; these clamps hold the chain so that out
* is low.
xpdp pdb pd VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdn pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd2 out2 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd4 y1 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd3 y2 pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends badro_comp

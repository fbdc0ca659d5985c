.subckt badro_latch VDD VSS vdd_sw pd bias_ok sa sb dis_a dis_b clk rst ctl_clk ok_raw clk_ok

* SWITCHED RAIL
* The header is cut in power-down, so the bit, its gates and the counter leak nothing. It must
* refill the decoupling cap between clock edges only, so a long, narrow device is enough.
xphdr vdd_sw pd VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 13 uA at slow, 0.3 nA off at fast, 85 C
xcsw vdd_sw VSS cap_cmim w=32.7u l=32.7u                                                      ; 1.6 pF: a 75 fC edge droops it 47 mV

* ALWAYS-ON RESET
* rst = pd or not bias_ok. It clears the bit and the counter, and holds both caps discharged, so
* cap A starts charging only when every reset is released together.
xppdb pdb pd VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; long L: 0.1 nA off at fast, 85 C
xnpdb pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprs1 rst bias_ok VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; nand2
xprs2 rst pdb VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrs1 rst bias_ok rsm VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrs2 rsm pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STORED BIT
* Cross-coupled NORs on vdd_sw: sa sets q, sb or rst clears it. rst sits on the q side, so
* reset wins.
xpq1 q1 sb vdd_sw vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; nor3 for q
xpq2 q2 rst q1 vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpq3 q qb q2 vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnq1 q sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnq2 q rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnq3 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb1 b1 sa vdd_sw vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; nor2 for qb
xpb2 qb q b1 vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb1 qb sa VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COUNTER CLOCK AND FLAG
* ctl_clk = q while the count runs. ok_raw stops it low once the count is full, so the four
* flip-flops draw no clock charge from vdd_sw after clk_ok. ok_raw rises only after the
* eighth edge has passed every flip-flop, and only its own flip-flop changes on that edge.
xpck1 nck ok_raw vdd_sw vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; nor2 of qb and ok_raw
xpck2 ctl_clk qb nck vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnck1 ctl_clk qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnck2 ctl_clk ok_raw VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpok okb ok_raw vdd_sw vdd_sw sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnok okb ok_raw VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ALWAYS-ON CLAMPS
* dis_a = q or rst, dis_b = qb or rst. The inputs from vdd_sw float in power-down, which is
* harmless because rst turns each NOR's series PMOS off and its NMOS on.
xpa1 na1 rst VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; nor2 of q and rst
xpa2 nda q na1 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna1 nda rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna2 nda q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpa3 dis_a nda VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; drives the ramp switches
xna3 dis_a nda na3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; stacked: off in pd
xna4 na3 nda VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb3 nb1 rst VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; nor2 of qb and rst
xpb4 ndb qb nb1 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb3 ndb rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb4 ndb qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb5 dis_b ndb VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb5 dis_b ndb nb5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb6 nb5 ndb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT DRIVERS
* clk = q and clk_ok = ok_raw, both held low by rst. rst, not pd, because vdd_sw and the
* inputs from it come up only after pd falls, and bias_ok holds rst for microseconds longer.
* Each drives 50 fF in about 4 ns; L = 1 um keeps the off PMOS stack at 0.2 nA at fast, 85 C.
xpc1 c1 rst VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; nor2 of qb and rst
xpc2 clk qb c1 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc1 clk rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc2 clk qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo1 o1 rst VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; nor2 of okb and rst
xpo2 clk_ok okb o1 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno1 clk_ok rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno2 clk_ok okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends badro_latch

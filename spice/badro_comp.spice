.subckt badro_comp VDD VSS pd vbp inp inn out
* Figures beside the devices are device currents printed at a quiet moment of benches/comp.sp
* at tt / slow / fast (schematic, 2026-12-25); IC from the table's specific current, IS = 596 nA
* a square for nmos and 210 nA for pmos at tt.

* LOCAL BIAS
* The tail and the output chain run from lines of their own (D3, D6). A trip moves only vbl and
* vbq; vbp sees the gates of xq1 and xpt alone. vbp's current is PTAT and falls to about half of
* tt when cold; vbl comes through an NMOS pair of unequal length, which the reverse short-channel
* effect of sg13_lv (longer L, lower threshold; see doc/sizing.md) turns into a gain of 4.5 at
* slow, 1.2 at tt and 0.8 at fast, so the tail is nearly flat over the corners.
xq1 vbn vbp VDD VDD sg13_lv_pmos w=0.15u l=64u as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; 1.6 / 0.6 / 4.0 nA copy of vbp, IC 3
xq2 vbn vbn ft VSS sg13_lv_nmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; short diode, gm/ID 30
xq3 vbl vbn n3q VSS sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; long copy: 1.9 / 2.9 / 3.2 nA
xq4 vbl vbl hv VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; vbl diode, IC 0.06
xq9 vbq vbn n9q VSS sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; 1.7 / 0.5 / 9.7 nA for the second-stage load
xq10 vbq vbq hv VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; vbq diode

* HEADER
* Every source on the local lines sits on hv, cut from VDD in pd
xph hv pd VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; 73 / 89 / 142 nA at 1 to 2 mV drop

* TAIL
* The tail is the delay's budget: 0.34 us at tt needs about 70 nA (the stage-delay table)
xpt tail vbp hv VDD sg13_lv_pmos w=0.4u l=16u as=0.136p ad=0.136p ps=1.48u pd=1.48u           ; PTAT part: 17 / 9 / 36 nA, IC 3.3
xpu tail vbl hv VDD sg13_lv_pmos w=5.1u l=1u ng=17 as=0.969p ad=0.969p ps=11.3u pd=11.3u      ; flat part: 52 / 76 / 93 nA, IC 0.05, Vdsat 0.1 V

* SOURCES ON THE LOCAL LINES
* They conduct only during an edge or while out is high
xp4 o2 vbq VDD VDD sg13_lv_pmos w=0.6u l=2u ng=2 as=0.114p ad=0.114p ps=1.4u pd=1.4u          ; second-stage load, 16 x xq10: 27 nA at tt
xpfl af vbl hv VDD sg13_lv_pmos w=0.9u l=2u ng=3 as=0.171p ad=0.171p ps=2.2u pd=2.2u          ; hold limit, 3 x xq4
xl1 a1 vbl hv VDD sg13_lv_pmos w=6u l=0.5u ng=6 as=1.14p ad=1.14p ps=13u pd=13u               ; s1 limit, about 75 x xq4
xl2 a2 vbl VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3 as=0.57p ad=0.57p ps=7u pd=7u                ; s2 limit, about 37 x xq4
xle en vbl hv VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; pulls en up while running

* INPUT PAIR
* Bulk at VDD: the gate couples to the well rather than to the tail, which follows the ramp.
* Area against the ramp: each um2 of gate on inp adds about 0.1% to the period, so the pair
* keeps 16 um2; the offset is 1.4 mV sigma over 30 fixed-seed samples (comp_offset), of which
* the pair gives 0.95 mV and the load 1.0 mV.
xp1 c1 inp tail VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=17u pd=17u               ; 35 nA at balance, IC 0.04, weak inversion
xp2 c2 inn tail VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=17u pd=17u               ; matched to xp1

* CASCODES
* Gates at VSS: both pair drains sit one Vsg up, and xp2's drain is off o1
xc1 dm VSS c1 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; 68 mV above Vdsat at slow
xc2 o1 VSS c2 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; matched to xc1

* MIRROR LOAD
* Fingers 0.3 um wide, as wide as xn3, so their narrow-width thresholds move together.
* Longer L would lower the load's share of the offset but slows dm: L 25 um gave 0.48 us at tt.
xn1 dm dm ft VSS sg13_lv_nmos w=0.6u l=17u ng=2 as=0.114p ad=0.114p ps=1.4u pd=1.4u           ; 35 nA at balance, IC 1.7; gm/ID 15 with the whole tail
xn2 o1 dm ft VSS sg13_lv_nmos w=0.6u l=17u ng=2 as=0.114p ad=0.114p ps=1.4u pd=1.4u           ; matched to xn1

* SECOND STAGE
* xn3 pulls o2 down against xp4; en cuts it in pd
xn3 o2 o1 n3s VSS sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; 6 nA off at fast, 85 C
xn3s n3s en n3t VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3t n3t en VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD
* Once y2 falls, o1 is held up until the ramp resets; fed from y2, not o2, which sags with
* xn3's leakage at fast, 85 C
xpf o1 y2 af VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u              ; switch

* OUTPUT CHAIN
* Starved inverters: with the PMOS side behind its limiter a slow edge of o2 or y1 draws no more
* than the limiter's current through both devices (edges 1.8 / 0.6 / 6.4 nA of the average)
xs1p y1 o2 a1 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; long: 0.1 nA off at fast, 85 C
xs1n y1 o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2p y2 y1 a2 VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; as xs1p
xs2n y2 y1 s2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; three in series: 0.1 nA off at fast, 85 C
xs2m s2 y1 s3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2o s3 y1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs3p out y2 VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; 1.2 ns edge into the latch input
xs3n out y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* POWER-DOWN
* hv is cut, the NMOS foot ft is cut, the local lines are clamped off, o2 and y2 pulled high,
* y1 and o1 low, so out is low. Stacks of two keep the leakage at fast, 85 C small.
xpdp pdb pd pdm VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; pd inverter, two PMOS in series
xpdo pdm pd VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdn pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; 0.5 nA off while running, fast, 85 C
xft ft pdb fm VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; foot, two in series: 1 to 2 mV at 145 nA
xfu fm pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq3s n3q pdb ft VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; cuts xq3 in pd
xq9s n9q pdb ft VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; cuts xq9 in pd
xpdv vbn pd ft VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; vbn to the foot in pd
xpdl vbl pdb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; vbl high in pd
xpdq vbq pdb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; vbq high in pd
xpde en pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; en low in pd
xpd1 o1 pd ft VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; o1 to the foot in pd
xpd2 o2 pdb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; o2 high in pd
xpd4 y1 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; y1 low in pd
xpd3 y2 pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; y2 high in pd, so out is low
.ends badro_comp

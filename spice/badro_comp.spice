.subckt badro_comp VDD VSS pd idle vbp inp inn out
* Figures beside the devices are device currents printed 1 us before a trip in benches/comp.sp
* at tt / slow / fast (schematic, 2026-12-25); IC from the table's specific current, IS = 596 nA
* a square for nmos and 210 nA for pmos at tt.
*
* idle is the dis line of this comparator's ramp. While its ramp is held discharged the tail is
* cut and o1 clamped, so out stays low and the comparator draws only its bias lines: each
* comparator runs half of the time, and the tail can carry twice the current of a comparator
* that runs all the time for the same mean supply current.

* LOCAL BIAS
* The tail and the output chain run from lines of their own (D3, D6). A trip moves only vbl and
* vbq; vbp sees the gates of xq1 alone. vbp's current is PTAT and falls to about half of
* tt when cold; vbl comes through an NMOS pair of unequal length, which the reverse short-channel
* effect of sg13_lv (longer L, lower threshold; see doc/sizing.md) turns into a gain of 4.5 at
* slow, 1.2 at tt and 0.8 at fast, so the tail is nearly flat over the corners.
* xq1 is 0.15/64 um drawn as four 0.15/16 um devices in series, so that it folds into the bias
* column.
xq1a vbn vbp q1a VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; 1.6 / 0.6 / 4.0 nA copy of vbp, IC 3
xq1b q1a vbp q1b VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq1c q1b vbp q1c VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq1d q1c vbp VDD VDD sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq2 vbn vbn ft VSS sg13_lv_nmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; short diode, gm/ID 30
xq3 vbl vbn n3q VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; long copy: 3.8 / 5.8 / 6.4 nA
xq4 vbl vbl hv VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; vbl diode, IC 0.06
xq9 vbq vbn n9q VSS sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; 1.7 / 0.5 / 9.7 nA for the second-stage load
xq10 vbq vbq hv VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; vbq diode

* HEADER
* Every source on the local lines sits on hv, cut from VDD in pd
xph hv pd VDD VDD sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                  ; 147 / 183 / 270 nA at 1 to 2 mV drop

* TAIL
* The delay rests on the mirror pole at dm (the load's gate over its gm) and on o1, so the tail
* is about twice what the stage-delay table asks at 0.3 us; idle cuts it between the ramps. The
* tail is the local line's copy alone: a copy of vbp here, with its source switched, kicked vbp
* by 9 mV at every swap. xpu's fingers are 0.3 um wide, as wide as the vbl diode xq4, so their
* narrow-width thresholds move together: wider fingers took the tail from 146 to 98 nA at fast.
* Each drawn finger is a device that ngspice evaluates at every step, so the line carries twice
* the current into half the fingers.
xts ht idle hv VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; tail switch
xpu tail vbl ht VDD sg13_lv_pmos w=6u l=1u ng=20 as=1.14p ad=1.14p ps=13u pd=13u               ; IC 0.1, Vdsat 0.1 V

* SOURCES ON THE LOCAL LINES
* They conduct only during an edge or while out is high
xp4 o2 vbq VDD VDD sg13_lv_pmos w=0.9u l=2u ng=3 as=0.171p ad=0.171p ps=2.2u pd=2.2u          ; second-stage load, 24 x xq10: 40 nA at tt
xpfl af vbl hv VDD sg13_lv_pmos w=0.6u l=2u ng=2 as=0.114p ad=0.114p ps=1.4u pd=1.4u          ; hold limit, 2 x xq4
xl1 a1 vbl hv VDD sg13_lv_pmos w=3u l=0.5u ng=3 as=0.57p ad=0.57p ps=7u pd=7u                 ; s1 limit, about 37 x xq4
xl2 a2 vbl VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.38p ad=0.38p ps=4.4u pd=4.4u            ; s2 limit, about 25 x xq4
xle en vbl hv VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; pulls en up while running

* INPUT PAIR
* Bulk at VDD: the gate couples to the well rather than to the tail, which follows the ramp.
* Four fingers a side, as drawn (ABBAABBA), so the schematic takes the layout's mismatch draws.
* The offset is 0.94 mV sigma over 200 fixed-seed samples (comp_offset, schematic), about 0.5 mV
* of it from the pair's 48 um2 a side. Each um2 of gate on inp adds about 0.09% to the period,
* which the main cap's size takes back.
xp1a c1 inp tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u               ; 18 / 22 / 32 nA at balance, IC 0.11, gm/ID 29
xp1b c1 inp tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1c c1 inp tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1d c1 inp tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2a c2 inn tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2b c2 inn tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2c c2 inn tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2d c2 inn tail VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CASCODES
* Gates at VSS: both pair drains sit one Vsg up, and xp2's drain is off o1
xc1 dm VSS c1 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; c1 185 mV above dm at slow
xc2 o1 VSS c2 VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u                ; matched to xc1

* MIRROR LOAD
* The load gives most of the offset (about 0.8 mV), and its gate area sets the pole at dm: each
* um2 a side adds about 8 ns of delay at tt. ngspice draws a width error of 4 nm a device whatever
* its size, so fingers 0.4 um wide keep that part small. Two fingers a side, ABBA as drawn.
xn1a dm dm ft VSS sg13_lv_nmos w=0.4u l=17u as=0.136p ad=0.136p ps=1.48u pd=1.48u             ; 36 / 45 / 64 nA at balance, IC 2.6, gm/ID 14.5
xn1b dm dm ft VSS sg13_lv_nmos w=0.4u l=17u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn2a o1 dm ft VSS sg13_lv_nmos w=0.4u l=17u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn2b o1 dm ft VSS sg13_lv_nmos w=0.4u l=17u as=0.136p ad=0.136p ps=1.48u pd=1.48u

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
xoc o1 idle ft VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; o1 to the foot while idle
xpd2 o2 pdb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u           ; o2 high in pd
xpd4 y1 pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; y1 low in pd
xpd3 y2 pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u         ; y2 high in pd, so out is low
.ends badro_comp

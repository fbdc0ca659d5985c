.subckt badro_bias VDD VSS pd vbp bias_ok

* BETA MULTIPLIER
* I R = 2.9 UT: xm2's bulk sits at VSS, so the drop on R carries no factor n; moderate inversion
* in xm1 raises it from ln 8 = 2.1. I = 50.1 nA at tt, 28.1 nA at slow, 101 nA at fast: PTAT over
* rhigh, +5400 ppm/K below 27 C and +7100 ppm/K above at tt.
xm3  vbp vbp VDD VDD sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u     ; unit diode, vbp: IC 3.2, gm/ID 14, Vdsat 0.15 V
xm4  vbn vbp VDD VDD sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u     ; 1:1 mirror, matched to xm3
xm1  vbn vbn VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; diode, IC 0.67, gm/ID 23, Vgs 0.21 V
xm2a vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; K = 8 units: IC 0.083, gm/ID 30.5
xm2b vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; Vdsat 0.11 V; Vds 0.55 V at slow
xm2c vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2d vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2e vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2f vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2g vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2h vbp vbn ns2 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1  ns2 r1 VSS rhigh w=0.5u l=57.8u    ; 171 kOhm each, eight in series: 1.37 MOhm
xr2  r1 r2 VSS rhigh w=0.5u l=57.8u     ; I R = 74 mV at tt
xr3  r2 r3 VSS rhigh w=0.5u l=57.8u
xr4  r3 r4 VSS rhigh w=0.5u l=57.8u
xr5  r4 r5 VSS rhigh w=0.5u l=57.8u
xr6  r5 r6 VSS rhigh w=0.5u l=57.8u
xr7  r6 r7 VSS rhigh w=0.5u l=57.8u
xr8  r7 ft VSS rhigh w=0.5u l=57.8u
* The foot switch cuts xm2's leakage in pd (vbp at VDD) and costs no headroom: 2.4 kOhm.
xmft ft pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; foot switch, 0.12 mV at 50 nA

* POWER-DOWN
* Minimum L for switches: sg13_lv's halo makes a 0.15/0.13 NMOS leak less than a long one
* (0.5 nA against 2 nA at fast, 1.32 V) and its gate leaks 10 pA against 10 nA for 0.15/8.
xmip pdb pd VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; pd inverter
xmin pdb pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpu vbp pdb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; vbp to VDD in pd, 0.1 us on 0.5 pF
xmpn vbn pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; vbn to VSS in pd; 0.3% of xm1 off at fast

* START-UP
* pd low and x low: y high, the stack pulls vbp down. The copy xmc charges x within 0.3 us and
* y falls. x stays at VDD with no current, so nothing is injected after start-up.
xmc  x vbp VDD VDD sg13_lv_pmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u       ; unit copy, 50 nA until x is charged
xmxr x pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; x reset in pd
xcx  x VSS cap_cmim w=3.65u l=3.65u     ; 20 fF holds x low against VDD coupling on a ramp
xmy1 ny pd VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; y = x nor pd
xmy2 y x ny VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmy3 y pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmy4 y x VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsu vbp y nsu VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; injection stack, short ends block leakage
xmsv nsu y nsw VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; L 8 limits the kick to 0.4 uA peak
xmsw nsw y ft VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; below the foot switch: no leak in pd

* BIAS_OK TIMER
* A copy charges cok once start-up ends; cok is within 0.35 V of VDD 6 to 34 us after the
* loop current has settled. The n1 stage trips only with vbp above a threshold (xm5q), so on
* a slow supply ramp bias_ok waits for VDD = 0.63 V (fast) to 0.92 V (slow). No current
* flows once it has tripped: cok sits at VDD and the keeper is cut by n2.
xmok cok vbp VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; copy, 12.5 nA at tt
xmor cok pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; reset in pd
xmoy cok y VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; held during the kick
xcok cok VSS cap_cmim w=15u l=15u       ; 340 fF: t_ok 19 us at tt, 41 us at slow, 9 us at fast
xm5p n1 cok VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; trips at cok = VDD - 0.35 V
xm5k n1k vbp VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; keeper copy, 12.5 nA: holds n1 at low VDD
xm5f n1 n2 n1k VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; keeper cut after the trip
xm5n n1 cok n1m VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; two in series: 0.15 nA with n1 high in pd
xm5m n1m cok n1s VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5l n1s vbn n1q VSS sg13_lv_nmos w=0.6u l=8u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; limiter, copy of xm1: 30 nA, beats the keeper
xm5q n1q vbp VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; vbp threshold about 0.45 V at slow (vbp 0.61 V)
xm6p n2 n1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; n1 edge about 0.5 us, start-up only
xm6n n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7a n3 pdb VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; n3 = n2 nand pdb: pd clears at once
xm7b n3 n2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7c n3 pdb n7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7d n7 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8p bias_ok n3 VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; output; L 1: 0.08 nA off in pd at fast
xm8n bias_ok n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; rise 3 ns into 20 fF
.ends

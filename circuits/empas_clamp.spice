* empas_clamp: I1 = (V_O - V_I)/R0, zero when V_O < V_I, and its copies
.subckt empas_clamp AVDD AVSS VO VI ENA ENB PCAS ISU I1X I1R I1O I1LO I1LI NB PB

* ---- NMOS pair and R0
XMA VGC VGC VO AVSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; diode side; wide: Vgs ~Vth + 0.1 V at 12 uA keeps VGC <= 2.3 V at ss_cold
XMB ISU VGC NR AVSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; matched to MA; 80 um2 each for a small offset
XR0 NR VI AVSS rppd w=0.5u l=17.68u b=7   ; R0 ~75 kOhm (8 x 17.7 um folds): I1 = 10.0 uA at VIN 1.0, VOUT 3.3 V at tt with the simulated k

* ---- self-cascoded PMOS mirror: lower XMPk (gate ISU), upper XMCk (gate GU, body on its source)
XMPD PD ISU AVDD AVDD sg13_hv_pmos w=8u l=4u ng=5 as=1.76p ad=1.76p ps=11.8u pd=11.8u   ; diode unit, lower: five 1.6u fingers, W/L = 2, Vsg 1.2 to 1.35 V at 11 uA; 32 um2 for matching
XMCD ISU GU PD PD sg13_hv_pmos w=60u l=1u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u   ; upper: 30x the lower's W/L, own n-well (no body effect to eat the lower's Vsd)
XMPA PA ISU AVDD AVDD sg13_hv_pmos w=8u l=4u ng=5 as=1.76p ad=1.76p ps=11.8u pd=11.8u   ; copy into MA, x1, lower as XMPD
XMCA VGC GU PA PA sg13_hv_pmos w=60u l=1u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u   ; upper as XMCD
XMPX PX ISU AVDD AVDD sg13_hv_pmos w=8u l=4u ng=5 as=1.76p ad=1.76p ps=11.8u pd=11.8u   ; I1X, x1, lower as XMPD
XMCX I1X GU PX PX sg13_hv_pmos w=60u l=1u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u   ; upper as XMCD
XMPR PR ISU AVDD AVDD sg13_hv_pmos w=4.8u l=4u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u   ; I1R, x0.6: three of XMPD's five fingers
XMCR I1R GU PR PR sg13_hv_pmos w=36u l=1u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u   ; upper, three of XMCD's five fingers
XMPO PO ISU AVDD AVDD sg13_hv_pmos w=8u l=4u ng=5 as=1.76p ad=1.76p ps=11.8u pd=11.8u   ; I1O, x1, lower as XMPD
XMCO I1O GU PO PO sg13_hv_pmos w=60u l=1u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u   ; upper as XMCD
XMPL PL ISU AVDD AVDD sg13_hv_pmos w=8u l=4u ng=5 as=1.76p ad=1.76p ps=11.8u pd=11.8u   ; I1LO, x1, lower as XMPD
XMCL I1LO GU PL PL sg13_hv_pmos w=60u l=1u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u   ; upper as XMCD
XMPM PM ISU AVDD AVDD sg13_hv_pmos w=8u l=4u ng=5 as=1.76p ad=1.76p ps=11.8u pd=11.8u   ; I1LI, x1, lower as XMPD
XMCM I1LI GU PM PM sg13_hv_pmos w=60u l=1u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u   ; upper as XMCD

* ---- start-up: 1 uA into VGC while V_O is above V_I (CM low) and I1 is below ~0.15 uA (KS
* ---- low): it lifts the pair's gate, MB pulls ISU down and the mirror turns on, from any state of
* ---- the loop; it is off at the clamp point and once the clamp is on
XSCT CT  PB AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; comparator tail, one PB unit: 1 uA
XSCO CO  VO CT CT sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; V_O side, own n-well (no body effect: CT keeps the tail's Vsd at V_O 1.5 V, AVDD 3.0 V); 24 um2, sigma(Vth) ~1 mV
XSCI CM2 VI CT CT sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; V_I side, 2/3 of XSCO's width: it takes the larger share only once V_O - V_I > n UT ln 1.5, ~14 mV at 27 C (9 to 19 mV over -40 to 125 C), so the clamp point (-41 mV) is 50 mV away
XSCN1 CO CO AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; mirror diode on the V_O side
XSCN2 CM2 CO AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror output: CM2 high once XSCI's current exceeds XSCO's
XSCP CM CM2 AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; inverter, CM = not CM2: CM2 rises only to ~CT, short of AVDD, so a long, weak PMOS keeps the current it leaves on small
XSCQ CM CM2 AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as XSCP
XMPK KP ISU AVDD AVDD sg13_hv_pmos w=4.8u l=4u ng=3 as=1.152p ad=1.152p ps=7.84u pd=7.84u   ; I1 sense, lower: three of XMPD's five fingers, ~0.6 I1 (less the small upper's loss)
XMCK KS GU KP KP sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; upper: a small switch, not a matched cascode (a threshold needs no precise copy), so KS carries little capacitance; off in power-down (GU at AVDD)
XSKN KS NB AVSS AVSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ~90 nA against ~0.6 I1: KS rises to AVDD once I1 passes ~0.15 uA (1.5% of full scale), and falls from AVDD at ~90 nA once I1 collapses (30 nA against a one-finger copy left KS high for 1.5 us after the overshoot of a short power-down)
XSU3 SU2 PB AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the start-up source, one PB unit: 1 uA lifts VGC (~1 pF of the pair's gates) by 1 V in ~1 us
XSU2 SU1 CM SU2 AVDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; series switch: on while V_O is above V_I
XSU1 VGC KS SU1 AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; series switch: on while I1 is not yet on; small, for KS's capacitance
XSCD CM2 ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: CM2 to AVSS, so CM is high and XSU2 off
XSKD KS ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: KS to AVSS (its copy and sink are off)

* ---- power-down: GU cut from ISU and pulled to AVDD (upper devices off), ISU parked at AVSS,
* ---- the pair's gates at AVSS
XMSG GU ENB ISU AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; joins GU to ISU when on: no DC current through it
XMGU GU ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; GU to AVDD in power-down
XMQ1 ISU ENB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; lower gates to AVSS; no current: the upper devices are off
XMQ2 VGC ENB AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; VGC to AVSS

* ---- wire-load estimates (schematic, until drawn)
Cw_vgc VGC AVSS 6f ; wire-load estimate
Cw_nr  NR  AVSS 3f ; wire-load estimate
Cw_gu  GU  AVSS 8f ; wire-load estimate: runs over the seven upper devices
Cw_pd  PD  AVSS 2f ; wire-load estimate
Cw_pa  PA  AVSS 2f ; wire-load estimate
Cw_px  PX  AVSS 2f ; wire-load estimate
Cw_pr  PR  AVSS 2f ; wire-load estimate
Cw_po  PO  AVSS 2f ; wire-load estimate
Cw_pl  PL  AVSS 2f ; wire-load estimate
Cw_pm  PM  AVSS 2f ; wire-load estimate
Cw_ct  CT  AVSS 2f ; wire-load estimate
Cw_co  CO  AVSS 2f ; wire-load estimate
Cw_cm2 CM2 AVSS 2f ; wire-load estimate
Cw_cm  CM  AVSS 1f ; wire-load estimate
Cw_kp  KP  AVSS 1f ; wire-load estimate
Cw_ks  KS  AVSS 2f ; wire-load estimate
Cw_su1 SU1 AVSS 1f ; wire-load estimate
Cw_su2 SU2 AVSS 1f ; wire-load estimate
.ends empas_clamp

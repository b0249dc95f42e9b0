* empas_clamp: I1 = (V_O - V_I)/R0, zero when V_O < V_I, and its copies
.subckt empas_clamp AVDD AVSS VO VI ENA ENB PCAS ISU I1X I1R I1O I1LO I1LI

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
.ends empas_clamp

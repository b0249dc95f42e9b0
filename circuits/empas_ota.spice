* empas_ota: servo amplifier, two-stage Miller OTA biased from I1
.subckt empas_ota AVDD AVSS INP INN OUT IB1 NB ENA ENB

* ---- bias: PBO carries 1.6 I1 plus a floor
XMB1 IB1 IB1 AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; I1 diode, 10 uA at ~0.9 V
XMB2 PBO IB1 AVSS AVSS sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; 1.6 I1 into the PMOS bias diode: sets the crossover at full scale, where the plant gain is lowest
XMF  PBO NB  AVSS AVSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; floor ~0.25 uA (a quarter NB unit by L): keeps the OTA alive at the clamp point
XMPB PBO PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; PMOS bias diode, 0.25 to ~19 uA; five 8/4 um fingers, as the load

* ---- first stage
XMT  TAIL PBO AVDD AVDD sg13_hv_pmos w=30u l=4u ng=5 as=6.12p ad=6.12p ps=20.04u pd=20.04u   ; tail = 0.75 PBO current, five 6/4 um fingers: undegenerated, gm1 at the lowest I1 stays near the degenerated pair's, and full scale keeps the rest
XMP1 N1 INP TAIL AVDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; wide: weak inversion, gm/I near its top; body on AVDD raises |Vth|, so TAIL sits ~1.2 V up and the pair keeps its Vsd over the NMOS load
XMP2 N2 INN TAIL AVDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; matched to XMP1
XMN1 N1 N2 AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror output, long for gain
XMN2 N2 N2 AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror diode; on the INN side, so N1 falls when INP rises

* ---- second stage
XMN3 OUT N1 AVSS AVSS sg13_hv_nmos w=8.53u l=2u ng=1 as=2.9p ad=2.9p ps=17.74u pd=17.74u   ; 4.27 XMN1's W/L at 4.27 its current (1.6 against 0.375 PBO): no systematic offset; short, so Rz and its gate put their pole above 20 MHz
XMP3 OUT PBO AVDD AVDD sg13_hv_pmos w=64u l=4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u   ; load, eight 8/4 um fingers at 1.6 PBO current (XMPB's density, so saturated up to ~AVDD - 0.35 V at ss_hot full scale): gm2/C(VG), the pole next to the crossover at the lowest I1, 1.6 times higher

* ---- compensation
XCC  OUT NZ cap_cmim w=55u l=55u   ; ~4.6 pF: twice M8's width doubles the plant gain gm8/gds8, so Cc doubles and the crossover stays; 55 um (from 51.5) for the drawn triode gates' poly and metal on VG (~170 fF), which cost the loop ~3 deg at ff_cold
XMZ  NZ ZB N1 AVSS sg13_hv_nmos w=2.7u l=2u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u   ; Rz, in triode at Vds = 0 with XMN3's Vgs: W/L 1/3.16 of XMN3's, so Rz ~ 3/gm2 at every I1; the zero follows the servo node's pole (both ~ I1), and gm1 Rz times the plant gain stays below 1 at high I1 with no degeneration
XRZ  NZ N1 AVSS rhigh w=0.5u l=25u b=3   ; ~300 kOhm beside XMZ: Rz's ceiling at the clamp point, and NZ's DC path while XMZ is off
XMZB ZB PBO AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; XMZ's bias, a quarter of the PBO current
XMZD ZB ZB ZS AVSS sg13_hv_nmos w=1.33u l=2u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u   ; XMN3's density: ZB is XMN3's Vgs above ZS
XMZR ZS ZS AVSS AVSS sg13_hv_nmos w=1.33u l=2u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u   ; XMN3's density: ZS at N1's level, so XMZD has XMZ's body effect

* ---- input clamp
XDX  INP INP AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; X (~VREF in operation, off) stops at ~1 V instead of AVDD while VG rests low at the clamp point, so its fall on the exit no longer kicks the clamp mirror through XMCX's drain; smallest: ~2 fF on X, whose load slows the ramp's start (ramp linearity at ff_cold)

* ---- power-down
XSW1 PBO ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bias off
XSW2 N1  ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second stage off
XSW3 OUT ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; VG to AVSS: quad off
XSW4 ZB  ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; Rz's bias off

* ---- wire-load estimates (schematic, until drawn)
Cw_pbo PBO AVSS 10f   ; wire-load estimate
Cw_tail TAIL AVSS 5f   ; wire-load estimate
Cw_zb ZB AVSS 3f   ; wire-load estimate
Cw_zs ZS AVSS 3f   ; wire-load estimate
Cw_n1 N1 AVSS 5f   ; wire-load estimate
Cw_n2 N2 AVSS 5f   ; wire-load estimate
Cw_nz NZ AVSS 5f   ; wire-load estimate
.ends empas_ota

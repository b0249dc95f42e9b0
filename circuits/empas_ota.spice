* empas_ota: servo amplifier, two-stage Miller OTA biased from I1
.subckt empas_ota AVDD AVSS INP INN OUT IB1 NB ENA ENB

* ---- bias: PBO carries 1.6 I1 plus a floor
XMB1 IB1 IB1 AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; I1 diode, 10 uA at ~0.9 V
XMB2 PBO IB1 AVSS AVSS sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; 1.6 I1 into the PMOS bias diode: sets the crossover at full scale, where the plant gain is lowest
XMF  PBO NB  AVSS AVSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; floor ~0.25 uA (a quarter NB unit by L): keeps the OTA alive at the clamp point
XMPB PBO PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; PMOS bias diode, 0.25 to ~19 uA; five 8/4 um fingers, as the load

* ---- first stage
XMT  TAIL PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; tail = PBO current
XMP1 N1 INP SP1 AVDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; wide: weak inversion, gm/I near its top; body on AVDD raises |Vth|, so TAIL sits ~1.2 V up and the pair keeps its Vsd over the NMOS load
XMP2 N2 INN SP2 AVDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; matched to XMP1
XRS1 TAIL SP1 AVSS rppd w=0.5u l=19u b=0   ; ~10 kOhm degeneration: caps gm1 near 1/Rs at high I1, where gm1*Rz times the plant gain would cross over near 20 MHz; gm1*Rs ~ 0.3 at the lowest I1
XRS2 TAIL SP2 AVSS rppd w=0.5u l=19u b=0   ; matched to XRS1
XMN1 N1 N2 AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror output, long for gain
XMN2 N2 N2 AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror diode; on the INN side, so N1 falls when INP rises

* ---- second stage
XMN3 OUT N1 AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; twice XMN1's W/L at twice its current: no systematic offset; short, so Rz and its gate put their pole above 20 MHz
XMP3 OUT PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; load, five 8/4 um fingers at 1.6 I1: saturated up to ~AVDD - 0.35 V at ss_hot full scale, where VG is highest

* ---- compensation
XCC  OUT NZ cap_cmim w=55u l=55u   ; ~4.6 pF: twice M8's width doubles the plant gain gm8/gds8, so Cc doubles and the crossover stays; 55 um (from 51.5) for the drawn triode gates' poly and metal on VG (~170 fF), which cost the loop ~3 deg at ff_cold
XRZ  NZ N1 AVSS rppd w=0.5u l=150u b=0   ; ~80 kOhm > 1/gm2 at the lowest I2 (~1 uA): left-half-plane zero over the whole I1 range

* ---- power-down
XSW1 PBO ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bias off
XSW2 N1  ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second stage off
XSW3 OUT ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; VG to AVSS: quad off

* ---- wire-load estimates (schematic, until drawn)
Cw_pbo PBO AVSS 10f   ; wire-load estimate
Cw_tail TAIL AVSS 5f   ; wire-load estimate
Cw_sp1 SP1 AVSS 3f   ; wire-load estimate
Cw_sp2 SP2 AVSS 3f   ; wire-load estimate
Cw_n1 N1 AVSS 5f   ; wire-load estimate
Cw_n2 N2 AVSS 5f   ; wire-load estimate
Cw_nz NZ AVSS 5f   ; wire-load estimate
.ends empas_ota

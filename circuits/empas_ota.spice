* empas_ota: the servo amplifier. Two-stage Miller OTA, PMOS input pair (inputs at 0.1 V), NMOS
* second stage driving VG (the quad's gate, ~0.6 pF) from ~0.3 V up to ~3.0 V (ff_hot, full scale).
* Biased from a copy of I1 plus a floor (R3): the plant gain gm8/gds8 falls roughly as 1/I1, so
* a tail current that rises with I1 keeps the loop's crossover within a narrow band; the floor
* keeps the OTA alive at and below the clamp point. Miller capacitor with a nulling resistor whose
* left-half-plane zero sits near the plant pole at low I1, where M8 nears saturation.
*
* OUT rises when INP rises above INN (INP = servo node X, INN = VREF).
* Ports: AVDD AVSS INP INN OUT IB1 NB ENA ENB
.subckt empas_ota AVDD AVSS INP INN OUT IB1 NB ENA ENB

* ---- bias: PBO carries a*I1 + floor
XMB1 IB1 IB1 AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; I1 diode, 10 uA at ~0.9 V
XMB2 PBO IB1 AVSS AVSS sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; 1.6*I1 into the PMOS bias diode: crossover ~90 kHz at full scale, ff_hot, where the plant gain is lowest
XMF  PBO NB  AVSS AVSS sg13_hv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; floor ~0.25 uA (a quarter NB unit by L)
XMPB PBO PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; PMOS bias diode, 0.25 to ~19 uA; five 8/4 um fingers, as the load

* ---- first stage: PMOS pair, NMOS mirror load; the diode sits on the INN side so that n1 falls
* ---- when INP rises, and the inverting second stage then raises OUT
XMT  TAIL PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; tail = PBO current
XMP1 N1 INP SP1 AVDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; wide: weak inversion, gm/I near its top; body on AVDD raises |Vth| so TAIL sits ~1.2 V up and the pair keeps Vsd over the NMOS load
XMP2 N2 INN SP2 AVDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; matched to MP1
XRS1 TAIL SP1 AVSS rppd w=0.5u l=19u b=0   ; ~10 kOhm source degeneration: caps gm1 near 1/Rs at high I1, where the nulling resistor's flat high-frequency gain gm1*Rz times the doubled plant gain crossed over near 20 MHz; little effect at low I1 (gm1*Rs ~ 0.3)
XRS2 TAIL SP2 AVSS rppd w=0.5u l=19u b=0   ; matched to XRS1
XMN1 N1 N2 AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror output, long for gain
XMN2 N2 N2 AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror diode

* ---- second stage: NMOS common source, PMOS load = the tail current; MN3 = 2 x MN1 for no
* ---- systematic offset (it carries the whole tail current at the same Vgs as MN1's half)
XMN3 OUT N1 AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; gm2 ~ I2/(n UT); short, so Rz and its gate capacitance put their pole above 20 MHz
XMP3 OUT PBO AVDD AVDD sg13_hv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=26.04u pd=26.04u   ; load: five 8/4 um fingers at 1.6*I1, so it stays saturated up to ~AVDD - 0.3 V at ss_hot full scale, where VG is highest

* ---- compensation: Cc with the nulling resistor in series (zero at 1/(Cc (Rz - 1/gm2)))
XCC  OUT NZ cap_cmim w=51.5u l=51.5u   ; ~4 pF: twice the width of M8 doubles the plant gain gm8/gds8, so Cc doubles and the crossover stays where it was
XRZ  NZ N1 AVSS rppd w=0.5u l=150u b=0   ; ~80 kOhm > 1/gm2 at the lowest I2 (~1 uA): the zero stays in the left half plane over the whole I1 range

* ---- power-down: bias line to AVDD, first stage output and VG to AVSS
XSW1 PBO ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; bias off
XSW2 N1  ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second stage off
XSW3 OUT ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; VG to AVSS: quad off

* ---- wire-load estimates (schematic, until drawn)
Cw_pbo PBO AVSS 10f ; wire-load estimate
Cw_tail TAIL AVSS 5f ; wire-load estimate
Cw_sp1 SP1 AVSS 3f ; wire-load estimate
Cw_sp2 SP2 AVSS 3f ; wire-load estimate
Cw_n1 N1 AVSS 5f ; wire-load estimate
Cw_n2 N2 AVSS 5f ; wire-load estimate
Cw_nz NZ AVSS 5f ; wire-load estimate
.ends empas_ota

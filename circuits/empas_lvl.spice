* empas_lvl: DVDD to AVDD level shifter of A and B (Y = A.B, YB = not Y)
.subckt empas_lvl DVDD AVDD AVSS A B Y YB

* ---- DVDD side: NAND(A, B) -> NA; inverter -> AA = A.B
* B sits at the bottom of the stack: with B (EN) low, A (CLK) toggling moves no internal node
XPA  NA A DVDD DVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2x the NMOS width: hv PMOS gives 1/5 of the NMOS current at DVDD
XPB  NA B DVDD DVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as XPA
XNA  NA A NS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; series pair, 2u each: pulls NA low in < 1 ns at ss_cold
XNB  NS B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as XNA, gated by B
XPI  AA NA DVDD DVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; drives one latch NMOS gate (~10 fF) in ~1 ns at ss_cold
XNI  AA NA AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pull-down, 30 uA at ss_cold

* ---- latch to AVDD: AA high pulls QB low and Q rises; NA high pulls Q low
XN1  QB AA AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; ~120 uA at Vgs = 1.08 V, ss_cold: 5x the weak PMOS
XN2  Q  NA AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as XN1
XP1  QB Q  AVDD AVDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; weak cross-coupled load: loses to XN1, still charges QB in ~2 ns
XP2  Q  QB AVDD AVDD sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as XP1

* ---- output inverters at AVDD, one on each latch node (equal load, equal delay)
XPY  Y  QB AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; Y = not QB = A.B; 2.5x the NMOS for a mid-rail trip
XNY  Y  QB AVSS AVSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives ~0.1 pF in ~1 ns
XPYB YB Q  AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; YB = not Q
XNYB YB Q  AVSS AVSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as XNY

* ---- wire-load estimates (schematic, until drawn)
Cw_na NA AVSS 2f ; wire-load estimate
Cw_ns NS AVSS 1f ; wire-load estimate
Cw_aa AA AVSS 2f ; wire-load estimate
Cw_q  Q  AVSS 2f ; wire-load estimate
Cw_qb QB AVSS 2f ; wire-load estimate
.ends empas_lvl

* empas_bias: the bias lines NB, PB, PCAS and the clamp's start-up sink ISU, from the IBIAS pin
.subckt empas_bias AVDD AVSS IBIAS ENA ENB NB PB PCAS ISU

* ---- IBIAS input: series switch and the NB diode
XMSW IBIAS ENA NB AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; Vgs ~2.4 V when on: a few mV at 5 uA; off in power-down
XMNB NB NB AVSS AVSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; five 1 uA units, NB 0.78 to 0.96 V over the corners

* ---- PB: eight NB units into the PMOS diode
XMNP PB NB AVSS AVSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; eight 1 uA units: PB settles ~0.4 us after EN at ss_cold, so the level shift is up before the clamp gives up
XMPB PB PB AVDD AVDD sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; PB diode, eight 2u/4u units at 1 uA each

* ---- PCAS: 2 uA through a stacked PMOS pair
XMNC PCAS NB AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; two 1 uA units
XMC2 PCAS PCAS PCQ AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; cascode replica, 0.2 uA per um/um
XMC1 PCQ PCAS AVDD AVDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; triode: ~0.45 V across it, the Vsd left to the cascoded devices

* ---- ISU: start-up sink for the clamp loop, off with NB
XMSU ISU NB AVSS AVSS sg13_hv_nmos w=1u l=120u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1/30 of a unit: ~30 nA, 0.3% of full-scale I1

* ---- power-down pulls
XMNBD NB ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NB to AVSS
XMPBU PB ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; PB to AVDD
XMPCU PCAS ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; PCAS to AVDD

* ---- wire-load estimates (schematic, until drawn)
Cw_pcq PCQ AVSS 1f ; wire-load estimate
.ends empas_bias

* empas_bias: bias lines of the analog core, from the 5 uA IBIAS pin.
*
*   IBIAS -> series switch (open in power-down, so the pin has no path: R9) -> NMOS diode of five
*   1 uA units (w=5u l=4u) = NB. PB: an NB unit into a PMOS diode w=2u l=4u, so an hv PMOS
*   w=2u l=4u on PB sources 1 uA. PCAS: wide-swing cascode gate for PMOS mirrors of 60u/1u at up
*   to ~12 uA (the clamp): a stacked PMOS pair at 2 uA, the upper one at the cascodes' current
*   density, the lower one in triode, so that AVDD - PCAS = Vsg(cascode) + ~0.25 V and tracks
*   the threshold. ISU: one long NMOS on NB, 1/30 of a unit, ~30 nA into the clamp's mirror
*   diode node, so that the clamp loop cannot rest at zero current (R2).
*   Power-down (ENA low, ENB high): switch open, NB to AVSS (every NB device and ISU off),
*   PB and PCAS to AVDD. With the pin pulled to AVDD through the bench's 10 MOhm no current
*   flows: the switch's gate and source are both at AVSS.
*
* Ports: AVDD AVSS IBIAS ENA ENB NB PB PCAS ISU
.subckt empas_bias AVDD AVSS IBIAS ENA ENB NB PB PCAS ISU

* ---- IBIAS input: series switch and the NB diode
XMSW IBIAS ENA NB AVSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; Vgs ~2.4 V when on: ~5 mV drop at 5 uA; off in power-down (R9)
XMNB NB NB AVSS AVSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; five 1 uA units, NB ~0.88 V at tt

* ---- PB: one NB unit into the PMOS diode
XMNP PB NB AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one 1 uA unit
XMPB PB PB AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; PB diode: w=2u l=4u sources 1 uA

* ---- PCAS: 2 uA through a stacked PMOS pair
XMNC PCAS NB AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; two 1 uA units
XMC2 PCAS PCAS PCQ AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; cascode replica: 2 uA in 10u/1u = 12 uA in 60u/1u
XMC1 PCQ PCAS AVDD AVDD sg13_hv_pmos w=2u l=2.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; triode: ~0.25 V across it, the mirrors' Vsd

* ---- ISU: start-up sink for the clamp loop, ~30 nA, off with NB
XMSU ISU NB AVSS AVSS sg13_hv_nmos w=1u l=120u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1/30 of a unit: 28 to 32 nA over the corners

* ---- power-down pulls
XMNBD NB ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NB to AVSS
XMPBU PB ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; PB to AVDD
XMPCU PCAS ENA AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; PCAS to AVDD first: blocks every cascoded copy in the clamp

* ---- wire-load estimates (schematic, until drawn)
Cw_nb   NB   AVSS 10f ; wire-load estimate: NB runs to every block
Cw_pb   PB   AVSS 8f ; wire-load estimate: PB runs to the level shift, quad and ramp
Cw_pcas PCAS AVSS 8f ; wire-load estimate
Cw_isu  ISU  AVSS 3f ; wire-load estimate
Cw_pcq  PCQ  AVSS 1f ; wire-load estimate
.ends empas_bias

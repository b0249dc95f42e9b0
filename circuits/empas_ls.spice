* empas_ls: level shift of VOUT and VIN by k = 0.4 for the clamp, two equal channels
.subckt empas_ls AVDD AVSS VOUT VIN ENA ENB NB PB IO1 II1 VO VI

* ======== VOUT channel ========
* ---- divider: five equal units, R1 = 3 (VOUT to TO), R2 = 2 (TO to the foot)
XRO1 VOUT RO1 AVSS rppd w=0.5u l=19u b=9   ; unit: ~100 kOhm, 10 folds of 19 um
XRO2 RO1  RO2 AVSS rppd w=0.5u l=19u b=9   ; unit
XRO3 RO2  TO  AVSS rppd w=0.5u l=19u b=9   ; unit
XRO4 TO   RO4 AVSS rppd w=0.5u l=19u b=9   ; unit
XRO5 RO4  FO  AVSS rppd w=0.5u l=19u b=9   ; unit
XMFO FO ENA AVSS AVSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; foot switch: < 0.3 kOhm on, < 0.15% of R2; off in power-down
* ---- PMOS follower (own n-well) and its source
XMPO AVSS TO SO SO sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; Vsg ~Vth + 0.1 V at 5 uA
XMIO SO PB AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; five PB units: 5 uA
XMDO SO ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; power-down: SO to AVSS
* ---- NMOS follower and its sinks
XMNO AVDD SO VO AVSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; output follower, 5 uA
XMKO VO NB AVSS AVSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; five NB units: 5 uA
XMAO IO1 IO1 AVSS AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; diode for the clamp's I1 copy
XMBO VO IO1 AVSS AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 1:1: sinks what the clamp pushes into VO
XMEO VO ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; power-down: VO to AVSS

* ======== VIN channel (equal) ========
XRI1 VIN  RI1 AVSS rppd w=0.5u l=19u b=9   ; unit
XRI2 RI1  RI2 AVSS rppd w=0.5u l=19u b=9   ; unit
XRI3 RI2  TI  AVSS rppd w=0.5u l=19u b=9   ; unit
XRI4 TI   RI4 AVSS rppd w=0.5u l=19u b=9   ; unit
XRI5 RI4  FI  AVSS rppd w=0.5u l=19u b=9   ; unit
XMFI FI ENA AVSS AVSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; foot switch, as XMFO
XMPI AVSS TI SI SI sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; as XMPO
XMII SI PB AVDD AVDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; as XMIO
XMDI SI ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as XMDO
XMNI AVDD SI VI AVSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; as XMNO
XMKI VI NB AVSS AVSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; as XMKO
XMAI II1 II1 AVSS AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as XMAO
XMBI VI II1 AVSS AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; as XMBO: sinks what R0 carries into VI
XMEI VI ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as XMEO

* ---- wire-load estimates (schematic, until drawn)
Cw_ro1 RO1 AVSS 2f ; wire-load estimate
Cw_ro2 RO2 AVSS 2f ; wire-load estimate
Cw_to  TO  AVSS 3f ; wire-load estimate
Cw_ro4 RO4 AVSS 2f ; wire-load estimate
Cw_fo  FO  AVSS 2f ; wire-load estimate
Cw_so  SO  AVSS 3f ; wire-load estimate
Cw_ri1 RI1 AVSS 2f ; wire-load estimate
Cw_ri2 RI2 AVSS 2f ; wire-load estimate
Cw_ti  TI  AVSS 3f ; wire-load estimate
Cw_ri4 RI4 AVSS 2f ; wire-load estimate
Cw_fi  FI  AVSS 2f ; wire-load estimate
Cw_si  SI  AVSS 3f ; wire-load estimate
.ends empas_ls

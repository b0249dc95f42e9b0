* empas_vre: end replica of the ramp branch, VRE = the ramp follower's gate at the ramp's end
.subckt empas_vre AVSS VG VRE NB ENB

* ---- replica of M12 over M10 at a quarter of their size and current: the clamp's I1E finger
* ---- (0.1825 I1, 0.9125 of a finger) into ME as a diode and two triode units, so SE sits where S3 ends the ramp
XME  VRE VRE SE  AVSS sg13_hv_nmos w=50u l=2u ng=5 as=17p ad=9.5p ps=103.5u pd=51.9u   ; a quarter of M12 (five of its twenty 10/2 um fingers): M12's density and body bias at the ramp's end; a diode, so its drain sits ~0.3 V below M12's (~1 to 2 mV more Vgs, a fixed share of the end that the I1E finger's width takes up at tt)
XMEA SE  VG  AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; triode unit 1 of 2, as M10's units: 0.1 I1 each at Vds = VREF
XMEB SE  VG  AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; triode unit 2 of 2; two units, not eight: ~0.09 pF on VG and one clamp finger
XKAE SE  NB  AVSS AVSS sg13_hv_nmos w=0.5u l=400u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; ~5 nA keep-alive, a quarter of XKA3's 20 nA on S3: the same share of the units' current, and SE defined at I1 = 0

* ---- power-down
XPE2 VRE ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; VRE to AVSS

* ---- wire-load estimates (schematic, until drawn)
Cw_se  SE  AVSS 5f ; wire-load estimate
.ends empas_vre

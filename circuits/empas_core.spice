* empas_core: the EMPAS analog core, every block as transistors
.subckt empas_core AVDD AVSS DVDD VOUT VIN IBIAS VREF CLK EN ISLOPE HOLD

* ---- logic inputs, DVDD to AVDD; CLK is gated by EN on the DVDD side
XLEN  DVDD AVDD AVSS EN   DVDD ENA ENB empas_lvl
XLCK  DVDD AVDD AVSS CLK  EN   CKA CKB empas_lvl
XLHD  DVDD AVDD AVSS HOLD DVDD HDA HDB empas_lvl

* ---- bias, level shift, clamp
XBIAS  AVDD AVSS IBIAS ENA ENB NB PB PCAS ISU empas_bias
XLS    AVDD AVSS VOUT VIN ENA ENB NB PB IO1 II1 VO VI empas_ls
XCLAMP AVDD AVSS VO VI ENA ENB PCAS ISU X DR IB1 IO1 II1 NB PB empas_clamp

* ---- servo, triode quad and output, ramp
XOTA   AVDD AVSS X VREF VG IB1 NB ENA ENB empas_ota
XQUAD  AVDD AVSS VG X VR VP DR ISLOPE NB PB PCAS ENA ENB S3 HDB empas_quad
XRAMP  AVDD AVSS VR VP DR CKA HDA ENA ENB NB PB empas_ramp

* ---- wire-load estimates between blocks (schematic, until drawn)
Cw_ena ENA AVSS 30f ; wire-load estimate: runs to every block
Cw_enb ENB AVSS 30f ; wire-load estimate: runs to every block
Cw_cka CKA AVSS 10f ; wire-load estimate
Cw_ckb CKB AVSS 2f ; wire-load estimate (unused output)
Cw_hda HDA AVSS 10f ; wire-load estimate: to the ramp block
Cw_hdb HDB AVSS 10f ; wire-load estimate: to the quad (the output hold)
Cw_nb NB AVSS 30f ; wire-load estimate: bias line to four blocks
Cw_pb PB AVSS 20f ; wire-load estimate
Cw_pcas PCAS AVSS 20f ; wire-load estimate
Cw_isu ISU AVSS 5f ; wire-load estimate
Cw_vo VO AVSS 10f ; wire-load estimate
Cw_vi VI AVSS 10f ; wire-load estimate
Cw_io1 IO1 AVSS 10f ; wire-load estimate
Cw_ii1 II1 AVSS 10f ; wire-load estimate
Cw_x X AVSS 15f ; wire-load estimate: clamp copy to M8 and the OTA input, kept short
Cw_ib1 IB1 AVSS 10f ; wire-load estimate
Cw_vg VG AVSS 20f ; wire-load estimate
Cw_vr VR AVSS 10f ; wire-load estimate
Cw_vp VP AVSS 15f ; wire-load estimate
Cw_dr DR AVSS 10f ; wire-load estimate
Cw_islope ISLOPE AVSS 50f ; wire-load estimate: to the macro's pin
.ends empas_core

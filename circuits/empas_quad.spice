* empas_quad: placeholder until its first cut lands
.subckt empas_quad AVDD AVSS VG X VR VP DR ISLOPE NB PB PCAS ENA ENB
.ends empas_quad

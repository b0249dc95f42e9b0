* empas_ramp: placeholder until its first cut lands
.subckt empas_ramp AVDD AVSS VR VP DR CKA HDA ENA ENB NB PB
.ends empas_ramp

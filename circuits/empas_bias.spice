* empas_bias: placeholder until its first cut lands
.subckt empas_bias AVDD AVSS IBIAS ENA ENB NB PB PCAS ISU
.ends empas_bias

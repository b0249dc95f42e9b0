* empas_ota: placeholder until its first cut lands
.subckt empas_ota AVDD AVSS INP INN OUT IB1 NB ENA ENB
.ends empas_ota

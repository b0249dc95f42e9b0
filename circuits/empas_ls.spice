* empas_ls: placeholder until its first cut lands
.subckt empas_ls AVDD AVSS VOUT VIN ENA ENB NB PB IO1 II1 VO VI
.ends empas_ls

* empas_lvl: placeholder until its first cut lands
.subckt empas_lvl DVDD AVDD AVSS A B Y YB
.ends empas_lvl

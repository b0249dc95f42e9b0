* empas_clamp: placeholder until its first cut lands
.subckt empas_clamp AVDD AVSS VO VI ENA ENB PCAS ISU I1X I1R I1O I1LO I1LI
.ends empas_clamp

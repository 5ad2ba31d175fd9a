.subckt sucra VDD VSS INP INN VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST RRL_EN RRL_RUN

Xamp VDD VSS INP INN FB VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST RRL_EN RRL_RUN sucra_amp

Xdivider VDD VSS EN OUT FB VREF sucra_divider

.ends sucra

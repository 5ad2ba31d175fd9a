.subckt sucra VDD VSS INP INN VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST

Xamp VDD VSS INP INN FB VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST sucra_amp

Xdivider VDD VSS EN OUT FB VREF sucra_divider

.ends sucra

.subckt sucra_amp VDD VSS INP INN FB VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST RRL_EN RRL_RUN

Xbias VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IBTEST ENB READY READYB IBN1 IBP1 IBN2 IBP2 sucra_bias

Xclock VDD VSS EN CK1 CK2 CKA1 CKA1B CKA2 CKA2B CKO1 CKO1B CKO2 CKO2B sucra_clk

Xcore VDD VSS INP INN FB VREF X1 EN ENB READY READYB IBN1 IBP1
+ CKA1 CKA1B CKA2 CKA2B CKO1 CKO1B CKO2 CKO2B CORRP CORRN RRL_EN sucra_core

Xstages VDD VSS X1 OUT EN ENB READY READYB IBN2 IBP2 sucra_amp23

Xrrl VDD VSS OUT VREF IBP1 READY READYB RRL_EN RRL_RUN CKO1 CKO2 CORRP CORRN sucra_rrl

.ends sucra_amp

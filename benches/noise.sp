sucra input-referred noise at gain 100, choppers held

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=0 hold_phase=1

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}
Ven en_src 0 {vdd}
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

* CI AT ITS RESET LEVEL
* Ci has no DC path while the loop is selected, so with RRL_EN high the bench holds the leaf's CLEAR
* high: both plates of each Ci sit at VREF while port C's tail runs.
Rclear xsucra.xamp.xrrl.clear clear_src {rrl_en ? 1 : 1e12}
Vclear clear_src 0 {vdd}

* Referred to the source in series with INP, since a supply has no differential gain.
* The kit's poly resistors are noisy in .noise: a lone res_high_po_0p35 of 10.91 kOhm
* (L = 10 um, tt, 27 C) gave 13.45 nV/rtHz, which is sqrt(4kTR).
.noise v(OUT, VREF) Vsignal dec 20 1k 100k
.end

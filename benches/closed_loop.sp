sucra closed loop at gain 100, choppers held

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

* The bridge input is the source in series with INP, swept for the static curve.
.save v(OUT) v(VREF) i(Vtester)
.ac dec 40 100 1meg
.end

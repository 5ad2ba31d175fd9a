sucra residual offset and chop ripple, input shorted

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1 en0=0

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* EN RISES AT ZERO
Ven en_src 0 pwl(0 {en0} 10n {vdd})
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save v(OUT) v(VREF) i(Vtester)
.tran 20n 400u 0 250n
.end

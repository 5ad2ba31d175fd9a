sucra gain slope, +5 then -5 mV at gain 100 in one transient

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=5m chop=1 hold_phase=1 en0=0
.param step1=-10m step1_at=400u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* EN RISES AT ZERO, THE LOOP DESELECTED
Ven en_src 0 pwl(0 {en0} 10n {vdd})
Vrrl_en rrl_en_src 0 0
Vrrl_run rrl_run_src 0 0

.save v(OUT) v(VREF) i(Vtester)
* Window means are what the bench reads, so the step may grow to 1 us between the clock's edges.
.tran 20n 800u 0 1u
.end

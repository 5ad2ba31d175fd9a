sucra wake-up from power-down at gain 100

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=5m chop=1 hold_phase=1
.param t_off=50u t_on=100u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* EN RUNS, FALLS, THEN RISES AT A CHOP PERIOD START
Ven en_src 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 10n} 0 {t_on} 0 {t_on + 10n} {vdd})

.save v(OUT) v(VREF) v(vdd_pin) i(Vsupply) i(Vref_src) i(Vtester)
.tran 20n 500u 0 250n
.end

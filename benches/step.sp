sucra output clamps at gain 100, then the release of OUT

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

* The input drives OUT into the upper clamp, then into the lower, then to the wake-up's 5 mV,
* from where EN falling releases it. Each clamp holds 100 us or more, so that a loop slowed by a
* fault still reaches it.
.param vin=0 chop=1 hold_phase=1
.param step0=15m step1=-15m step2=5m step1_at=100u step2_at=250u t_release=400u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* EN FALLS LAST, RELEASING OUT
Ven en_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 10n} 0)
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save v(OUT) v(VREF) i(Vtester)
.tran 20n 440u 0 250n
.end

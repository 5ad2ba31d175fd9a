sucra large steps at gain 100, from clamp to clamp and from VSS to 5 mV, then release

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

* The input drives OUT into the upper clamp, then into the lower, then to the wake-up's 5 mV.
.param vin=0 chop=1 hold_phase=1
.param step0=15m step1=-15m step2=5m step1_at=100u step2_at=150u t_release=300u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* EN FALLS LAST, RELEASING OUT
Ven en_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 10n} 0)
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save v(OUT) v(VREF) i(Vtester)
.tran 20n 340u 0 250n
.end

sucra supply tone with the choppers running, input shorted

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1 en0=0 tone=1k tone_amplitude=10m t_stop=10.5m

* SUPPLIES
* The tone rides on the metered macro supply alone.
Vsupply vdd_pin 0 dc {vdd} sin({vdd} {tone_amplitude} {tone})
Vbench vbench 0 {vdd}

* EN RISES AT ZERO
Ven en_src 0 pwl(0 {en0} 10n {vdd})
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save v(OUT) v(VREF) v(vdd_pin) i(Vtester)
.tran 20n {t_stop} 0 250n
.end

sucra bias start-up after EN and after a supply ramp, the tester holding IBTEST at VDD/2

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=0 hold_phase=1 en0=0 ramp=0 t_en=10u t_stop=60u

* SUPPLIES, VREF AND TESTER RAMP TOGETHER
.param supply_ramp={ramp}
Vsupply vdd_pin 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 10n)} {vdd})
Vbench vbench 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 10n)} {vdd})

* EN STEP, OR EN TIED HIGH
Ven en_src 0 pwl(0 {en0} {t_en} {en0} {t_en + 10n} {vdd})
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save i(Vtester) i(Vref_src) v(vdd_pin) v(VREF) v(OUT) v(xsucra.xamp.ready)
.tran 20n {t_stop} 0 250n
.end

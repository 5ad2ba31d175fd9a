sucra wake-up after a supply ramp with EN high

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=5m chop=1 hold_phase=1 ramp=0

* SUPPLIES AND VREF RAMP TOGETHER
* The trim runs at ramp = 0, and the recipe then sets a ramp of whole chop periods.
.param supply_ramp={ramp}
Vsupply vdd_pin 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 10n)} {vdd})
Vbench vbench 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 10n)} {vdd})

* EN TIED TO THE BENCH SUPPLY
Ren en_src vbench 1k
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save v(OUT) v(VREF) v(vdd_pin) v(xsucra.xamp.READY) v(xsucra.xamp.X1) i(Vtester)
.tran 20n {ramp + 400u} 0 250n
.end

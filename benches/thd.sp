sucra distortion of a 100 Hz sine at gain 100, choppers running

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1 en0=0
.param amplitude=5m frequency=100 t_stop=20.5m

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* EN RISES AT ZERO
Ven en_src 0 pwl(0 {en0} 10n {vdd})

* SINE AT THE BRIDGE
* Opposite currents into the two bridge outputs, each of which sits behind 500 Ohm, move them apart
* by 1 kOhm times the current, so the sine keeps the bridge's source resistance.
Isine_p 0 inp_bridge sin(0 {amplitude / 1k} {frequency})
Isine_n INN 0 sin(0 {amplitude / 1k} {frequency})

.save v(OUT) v(VREF) v(INP) v(INN) i(Vtester)
.tran 20n {t_stop} 0 250n
.end

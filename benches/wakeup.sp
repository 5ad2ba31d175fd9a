sucra wake-up from power-down at gain 100, EN from sucra_ctrl

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=5m chop=1 hold_phase=1
.param t_release=2u t_request=133.7u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* RESET AND ENABLE REQUEST
* The logic holds EN low from reset, so the macro starts powered down. Its registers leave reset at the
* second CK1 edge after the release, at 100 us. EN_REQ rises in the CK2 half of the third chop period,
* away from every CK1 edge, and EN follows at the CK1 edge at 200 us.
Vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
Vrequest request_src 0 pwl(0 0 {t_request} 0 {t_request + 10n} {vdd})

* THE LOOP STAYS DESELECTED
Vrrl_in rrl_in_src 0 0
Vrrl_we rrl_we_src 0 0

* EN FROM SUCRA_CTRL
* The tester's trim plays on a copy of this deck with en_src on the supply in place of this file.
.include benches/sucra_ctrl.spice

.save v(OUT) v(VREF) v(EN) v(vdd_pin) v(xsucra.xamp.ready) i(Vsupply) i(Vref_src) i(Vtester)
.tran 20n 605u 0 250n
.end

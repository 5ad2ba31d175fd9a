sucra wake-ups with the ripple-reduction loop, from reset and from the held state, EN from sucra_ctrl

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=5m chop=1 hold_phase=1

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* SEQUENCE
* CK1 rises at whole periods of 50 us, and every request and write keeps clear of its edges.
* From reset at +5 mV, EN at 200 us; held at -5 mV, EN at 800 us; a reset in the power-down clears the
* loop; from reset at -5 mV, EN at 1400 us; held at +5 mV, EN at 1900 us; then the input leaves the
* output's range for 200 us and comes back at 2550 us.
.param t_release=2u
Vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd} 1210u {vdd} 1210.01u 0 1220u 0 1220.01u {vdd})
Vrequest request_src 0 pwl(0 0 133.7u 0 133.71u {vdd} 633.7u {vdd} 633.71u 0 733.7u 0 733.71u {vdd}
+ 1133.7u {vdd} 1133.71u 0 1333.7u 0 1333.71u {vdd} 1733.7u {vdd} 1733.71u 0 1833.7u 0 1833.71u {vdd})
Vrrl_in rrl_in_src 0 {vdd}
Vrrl_we rrl_we_src 0 pwl(0 0 110u 0 110.01u {vdd} 160u {vdd} 160.01u 0 1310u 0 1310.01u {vdd} 1360u {vdd} 1360.01u 0)
.param step1=-10m step1_at=720u step2=0 step2_at=1820u step3=45m step3_at=2350u step4=0 step4_at=2550u

* EN, RRL_EN AND RRL_RUN FROM SUCRA_CTRL
.include benches/sucra_ctrl.spice

.save v(OUT) v(VREF) v(EN) v(VALID) v(RRL_EN) v(RRL_RUN) v(xsucra.xamp.corrp) v(xsucra.xamp.corrn) i(Vtester)
.tran 20n 2955u 0 250n
.end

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
* From reset at +5 mV, EN at 200 us; held at -5 mV, EN at 650 us; the mode written off and on again in
* the power-down clears Ci; from reset at -5 mV, EN at 1200 us; held at +5 mV, EN at 1650 us; then the
* input leaves the output's range for 200 us and comes back at 2250 us.
.param t_release=2u
Vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
Vrequest request_src 0 pwl(0 0 133.7u 0 133.71u {vdd} 533.7u {vdd} 533.71u 0 583.7u 0 583.71u {vdd}
+ 983.7u {vdd} 983.71u 0 1133.7u 0 1133.71u {vdd} 1533.7u {vdd} 1533.71u 0 1583.7u 0 1583.71u {vdd})
Vrrl_in rrl_in_src 0 pwl(0 {vdd} 1060u {vdd} 1060.01u 0 1110u 0 1110.01u {vdd})
Vrrl_we rrl_we_src 0 pwl(0 0 110u 0 110.01u {vdd} 160u {vdd} 160.01u 0 1060u 0 1060.01u {vdd} 1160u {vdd} 1160.01u 0)
.param step1=-10m step1_at=610u step2=0 step2_at=1610u step3=45m step3_at=2050u step4=0 step4_at=2250u

* EN, RRL_EN AND RRL_RUN FROM SUCRA_CTRL
.include benches/sucra_ctrl.spice

* Period averages are what the rows read, so the step may grow to 1 us between the clock's edges.
.save v(OUT) v(VREF) v(EN) v(VALID) v(RRL_EN) v(RRL_RUN) v(xsucra.xamp.corrp) v(xsucra.xamp.corrn) i(Vtester)
.tran 20n 2655u 0 1u
.end

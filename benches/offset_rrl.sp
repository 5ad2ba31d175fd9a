sucra chop ripple with the ripple-reduction loop, input shorted, through a power-down, EN from sucra_ctrl

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* SEQUENCE
* The loop is selected at the CK1 edge at 150 us and EN rises at 200 us; it runs from reset for 1 ms,
* EN falls at 1200 us for a power-down of 100 us and rises again at 1300 us.
.param t_release=2u t_second=1300u
Vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
Vrequest request_src 0 pwl(0 0 133.7u 0 133.71u {vdd} 1133.7u {vdd} 1133.71u 0 1233.7u 0 1233.71u {vdd})
Vrrl_in rrl_in_src 0 {vdd}
Vrrl_we rrl_we_src 0 pwl(0 0 110u 0 110.01u {vdd} 160u {vdd} 160.01u 0)

* EN, RRL_EN AND RRL_RUN FROM SUCRA_CTRL
.include benches/sucra_ctrl.spice

.save v(OUT) v(VREF) v(EN) v(RRL_RUN) v(xsucra.xamp.corrp) v(xsucra.xamp.corrn) i(Vtester)
* The step may grow to 1 us between the clock's edges, which the edges themselves set: on samples 1
* and 2 at tt, ripple and offset agree with a 250 ns step within 0.05%.
.tran 20n 1705u 0 1u
.end

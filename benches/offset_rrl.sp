sucra chop ripple with the ripple-reduction loop, input shorted, through a power-down

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1
.param en0=0 i_offset=20n t_first=100u t_run=200u t_down=1100u t_second=1200u t_stop=1600u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* OFFSET CURRENT
Ioffset xsucra.xamp.xcore.fold1 xsucra.xamp.xcore.fold2 dc {i_offset}

* EN, RRL_EN AND RRL_RUN
Ven en_src 0 pwl(0 {en0} {t_first} {en0} {t_first + 10n} {vdd} {t_down} {vdd} {t_down + 10n} 0 {t_second} 0 {t_second + 10n} {vdd})
Vrrl_en rrl_en_src 0 {vdd}
Vrrl_run rrl_run_src 0 pwl(0 0 {t_run} 0 {t_run + 10n} {vdd} {t_down} {vdd} {t_down + 10n} 0 {t_second + 100u} 0 {t_second + 100u + 10n} {vdd})

.save v(OUT) v(VREF) v(EN) v(RRL_RUN) v(xsucra.xamp.CORRP) v(xsucra.xamp.CORRN) i(Vtester)
.tran 20n {t_stop} 0 250n
.end

sucra held correction of the ripple-reduction loop through a 10 ms power-down, EN and the loop pins driven directly

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1 en0=0
.param i_offset=10n t_run=100u t_down=1000u t_up=11000u t_stop=11100u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* OFFSET CURRENT
* 20 nA of chopped offset, so the loop holds a correction of that size through the power-down.
Ioffset xsucra.xamp.xcore.fold1 xsucra.xamp.xcore.fold2 dc {i_offset}

* THE LOOP RUNS FROM RESET, HOLDS THROUGH 10 MS OF POWER-DOWN, AND WAKES WITH RRL_RUN LOW
Ven en_src 0 pwl(0 {en0} 10n {vdd} {t_down} {vdd} {t_down + 10n} 0 {t_up} 0 {t_up + 10n} {vdd})
Vrrl_en rrl_en_src 0 {vdd}
Vrrl_run rrl_run_src 0 pwl(0 0 {t_run} 0 {t_run + 10n} {vdd} {t_down} {vdd} {t_down + 10n} 0)

* The power-down is quiet, so the step may grow to 1 us between the clock's edges.
.save v(OUT) v(VREF) v(xsucra.xamp.corrp) v(xsucra.xamp.corrn) v(xsucra.xamp.xrrl.xp) v(xsucra.xamp.xrrl.xn) i(Vtester)
.tran 20n {t_stop} 0 1u
.end

sucra ripple-reduction loop from reset against a known offset current, EN and the loop pins driven directly

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=1 hold_phase=1 en0=0
.param i_offset=10n t_run=200u t_stop=800u

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* OFFSET CURRENT
* 10 nA out of FOLD1 and into FOLD2 is 20 nA of chopped offset, twice its sigma at tt.
Ioffset xsucra.xamp.xcore.fold1 xsucra.xamp.xcore.fold2 dc {i_offset}

* EN AT ZERO, THE LOOP SELECTED, RRL_RUN ONCE THE WAKE-UP HAS SETTLED
Ven en_src 0 pwl(0 {en0} 10n {vdd})
Vrrl_en rrl_en_src 0 {vdd}
Vrrl_run rrl_run_src 0 pwl(0 0 {t_run} 0 {t_run + 10n} {vdd})

.save v(OUT) v(VREF) v(xsucra.xamp.corrp) v(xsucra.xamp.corrn) i(Vtester)
* Peaks of a triangle and a held level are what the bench reads, so the step may grow to 1 us
* between the clock's edges.
.tran 20n {t_stop} 0 1u
.end

sucra production trim of the bias test current

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

.param vin=0 chop=0 hold_phase=1

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}
Ven en_src 0 {vdd}
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save i(Vtester)
.op
.end

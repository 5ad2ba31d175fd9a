sucra supply and common-mode rejection, choppers held

.include spice/sucra_amp.spice
.include spice/sucra.spice
.include benches/fixture.spice

* The recipe sets one disturbance at a time, and the bridge input carries none.
.param vin=0 chop=0 hold_phase=1 ac_signal=0 ac_vdd=0 ac_bench=0

* SUPPLIES
Vsupply vdd_pin 0 dc {vdd} ac {ac_vdd}
Vbench vbench 0 dc {vdd} ac {ac_bench}
Ven en_src 0 {vdd}
Vrrl_en rrl_en_src 0 {rrl_en * vdd}
Vrrl_run rrl_run_src 0 {rrl_run * vdd}

.save v(OUT) v(VREF) v(INP) v(INN) v(vdd_pin) i(Vtester)
.ac dec 20 10 100k
.end

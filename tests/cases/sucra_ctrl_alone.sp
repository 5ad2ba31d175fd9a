sucra_ctrl alone under d_cosim, from ideal sources

.param vdd=1.8

* CLOCK, RESET AND ENABLE REQUEST
Vck1 CK1 0 pulse(0 {vdd} 0 10n 10n {25u - 160n} 50u)
Vreset reset_src 0 pwl(0 0 2u 0 2.01u {vdd})
Vrequest request_src 0 pwl(0 0 33.7u 0 33.71u {vdd})

.include benches/sucra_ctrl.spice

.save v(en_src) v(VALID)
.tran 100n 360u
.end

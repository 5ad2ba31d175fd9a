sucra_ctrl alone under d_cosim, from ideal sources

.param vdd=1.8

* CLOCK, RESET AND ENABLE REQUEST
Vck1 CK1 0 pulse(0 {vdd} 0 10n 10n {25u - 160n} 50u)
Vreset reset_src 0 pwl(0 0 2u 0 2.01u {vdd})
Vrequest request_src 0 pwl(0 0 33.7u 0 33.71u {vdd})

* RIPPLE-REDUCTION WRITE
* RRL_WE spans the CK1 edge at 150 us, the first after the reset synchroniser lets go, while EN is low.
Vrrl_in rrl_in_src 0 {vdd}
Vrrl_we rrl_we_src 0 pwl(0 0 120u 0 120.01u {vdd} 170u {vdd} 170.01u 0)

* STAND-IN LOADS OF THE MACRO'S PINS
Cen en_src 0 10f
Crrl_en rrl_en_src 0 10f
Crrl_run rrl_run_src 0 10f

.include benches/sucra_ctrl.spice

.save v(en_src) v(VALID) v(rrl_en_src) v(rrl_run_src)
.tran 100n 460u
.end

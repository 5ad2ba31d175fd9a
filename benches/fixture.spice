* MACRO TESTBENCH FIXTURE
* Bridge, VREF, clock and EN buffers on the bench supply vbench, the tester on IBTEST and the load.
* Each deck supplies vdd_pin (the metered macro supply), vbench, en_src, rrl_en_src and rrl_run_src,
* and sets vin, chop and hold_phase.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param gap=150n period=50u tester=0 trim0=0 trim1=0 trim2=0 trim3=1 supply_ramp=0
.param ac_signal=1 ac_vref=0 ac_common=0 rrl_en=0 rrl_run=0
.param step0=0 step1=0 step2=0 step3=0 step4=0 step1_at=1 step2_at=2 step3_at=3 step4_at=4
.param arm_offset={vin * 1k / vdd}
.param ck1_level={hold_phase == 1 ? vdd : 0}
.param ck2_level={hold_phase == 2 ? vdd : 0}

* BRIDGE OF FOUR 1 KOHM ARMS
Rbridge1 vbench inp_bridge {1k - arm_offset}
Rbridge2 inp_bridge 0 {1k + arm_offset}
Rbridge3 vbench INN {1k + arm_offset}
Rbridge4 INN 0 {1k - arm_offset}
* Equal AC currents into both outputs move their common mode alone, ac_common volts across the
* 500 Ohm of each. A voltage source at the bridge's foot would do the same, but its branch moved the
* time steps of every transient and the wake-up at ss_cold by 0.9 us.
Icommon_p 0 inp_bridge dc 0 ac {ac_common / 500}
Icommon_n 0 INN dc 0 ac {ac_common / 500}
* Steps of the differential input, added to the bridge's, for the large-step and loop benches.
Vsignal inp_bridge INP dc 0 ac {ac_signal} pwl(0 {-step0} {step1_at} {-step0} {step1_at + 10n} {-step1}
+ {step2_at} {-step1} {step2_at + 10n} {-step2} {step3_at} {-step2} {step3_at + 10n} {-step3}
+ {step4_at} {-step3} {step4_at + 10n} {-step4})

* VREF FROM VDD/2 THROUGH 100 OHM
* A deck that ramps its supplies sets supply_ramp to the same ramp time, so VREF and the tester ramp with them.
Vref_src vref_src 0 ac {ac_vref} pwl(0 {supply_ramp > 0 ? 0 : vdd / 2} {max(supply_ramp, 10n)} {vdd / 2})
Rref vref_src VREF 100

* CHOP CLOCK AND EN THROUGH KIT BUFFERS
Vck1 ck1_src 0 pulse({chop ? 0 : ck1_level} {chop ? vdd : ck1_level} 0 10n 10n {period / 2 - gap - 10n} {period})
Vck2 ck2_src 0 pulse({chop ? 0 : ck2_level} {chop ? vdd : ck2_level} {period / 2} 10n 10n {period / 2 - gap - 10n} {period})
Xbuffer_ck1 ck1_src 0 0 vbench vbench CK1 sky130_fd_sc_hd__buf_2
Xbuffer_ck2 ck2_src 0 0 vbench vbench CK2 sky130_fd_sc_hd__buf_2
Xbuffer_en en_src 0 0 vbench vbench EN sky130_fd_sc_hd__buf_2

* RIPPLE-REDUCTION MODE PINS THROUGH KIT BUFFERS
Xbuffer_rrl_en rrl_en_src 0 0 vbench vbench RRL_EN sky130_fd_sc_hd__buf_2
Xbuffer_rrl_run rrl_run_src 0 0 vbench vbench RRL_RUN sky130_fd_sc_hd__buf_2

* STATIC TRIM CODE
Vtrim0 TRIM0 0 {trim0 * vdd}
Vtrim1 TRIM1 0 {trim1 * vdd}
Vtrim2 TRIM2 0 {trim2 * vdd}
Vtrim3 TRIM3 0 {trim3 * vdd}

* TESTER ON IBTEST
* Where a deck leaves the tester off, it is parked behind 1 TOhm, so the pin is as good as open.
Rtester IBTEST tester_node {tester ? 1 : 1e12}
Vtester tester_node 0 pwl(0 {supply_ramp > 0 ? 0 : vdd / 2} {max(supply_ramp, 10n)} {vdd / 2})

* LOAD
Cload OUT 0 50p
Rload OUT 0 300k

Xsucra vdd_pin 0 INP INN VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST RRL_EN RRL_RUN sucra

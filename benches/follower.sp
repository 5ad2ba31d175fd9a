sucra_amp as a unity-gain follower into the load, loop broken for AC

.include spice/sucra_amp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param hold_phase=1 tester=0 trim0=0 trim1=0 trim2=0 trim3=1
.param ck1_level={hold_phase == 1 ? vdd : 0}
.param ck2_level={hold_phase == 2 ? vdd : 0}

* SUPPLIES
Vsupply vdd_pin 0 {vdd}
Vbench vbench 0 {vdd}

* INPUTS AT MID SUPPLY THROUGH THE BRIDGE IMPEDANCE
Vref_src vref_src 0 {vdd / 2}
Rref vref_src VREF 100
Vin_src in_src 0 {vdd / 2}
Rin_p in_src INP 500
Rin_n VREF INN 500

* CHOPPERS HELD, EN HIGH, THROUGH KIT BUFFERS
Vck1 ck1_src 0 {ck1_level}
Vck2 ck2_src 0 {ck2_level}
Ven en_src 0 {vdd}
Xbuffer_ck1 ck1_src 0 0 vbench vbench CK1 sky130_fd_sc_hd__buf_2
Xbuffer_ck2 ck2_src 0 0 vbench vbench CK2 sky130_fd_sc_hd__buf_2
Xbuffer_en en_src 0 0 vbench vbench EN sky130_fd_sc_hd__buf_2

* RIPPLE-REDUCTION LOOP OFF
Vrrl_en rrl_en_src 0 0
Vrrl_run rrl_run_src 0 0
Xbuffer_rrl_en rrl_en_src 0 0 vbench vbench RRL_EN sky130_fd_sc_hd__buf_2
Xbuffer_rrl_run rrl_run_src 0 0 vbench vbench RRL_RUN sky130_fd_sc_hd__buf_2

* STATIC TRIM CODE AND TESTER
Vtrim0 TRIM0 0 {trim0 * vdd}
Vtrim1 TRIM1 0 {trim1 * vdd}
Vtrim2 TRIM2 0 {trim2 * vdd}
Vtrim3 TRIM3 0 {trim3 * vdd}
Rtester IBTEST tester_node {tester ? 1 : 1e12}
Vtester tester_node 0 {vdd / 2}

* LOOP BROKEN AT FB
* The inductor closes the loop for the operating point and opens it for AC.
Lbreak OUT FB 1e9
Cinject FB inject 1
Vinject inject 0 dc 0 ac 1

* LOAD
Cload OUT 0 50p
Rload OUT 0 300k

Xamp vdd_pin 0 INP INN FB VREF OUT EN CK1 CK2 TRIM0 TRIM1 TRIM2 TRIM3 IBTEST RRL_EN RRL_RUN sucra_amp

.ac dec 40 10 100meg
.end

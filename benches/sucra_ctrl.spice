* INPUT BRIDGES
* One threshold, so CK1 passes no unknown state, which Icarus would count as a second rising edge.
Ainputs [CK1 reset_src request_src 0 rrl_in_src rrl_we_src]
+ [ck1_digital reset_digital request_digital low_digital rrl_in_digital rrl_we_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* SUCRA_CTRL UNDER ICARUS
* Ports go in the module's order, a vector's highest bit first. Icarus sets every input to 0 before
* time zero and misses the reset edge, so the registers take their reset values at the first CK1
* edge, 5 ns in. Until then d_cosim holds its outputs at 0. TRIM_IN and TRIM_WE are held low, since
* the macro's trim pins come from the deck.
* The wakeup recipe compiles rtl/sucra_ctrl.sv into the bench's folder at each run and runs ngspice
* there. ngspice lowercases the whole model card, strings too, so the program is named relative to
* that folder and in lowercase.
* With d_cosim's default output delay of 1 ns, Icarus ran ahead of ngspice at the EN edge at tt and
* 1.62 V (a time reversal in the Icarus shim), which 10 ns avoids.
Alogic [ck1_digital reset_digital request_digital low_digital low_digital low_digital low_digital low_digital
+ rrl_in_digital rrl_we_digital]
+ [en_digital trim3_digital trim2_digital trim1_digital trim0_digital valid_digital rrl_en_digital rrl_run_digital]
+ sucra_ctrl
.model sucra_ctrl d_cosim simulation="ivlng" delay=10n sim_args=["sucra_ctrl.vvp"]

* EN, RRL_EN AND RRL_RUN TO THEIR BUFFERS, VALID TO A NODE OF ITS OWN
Aoutputs [en_digital valid_digital rrl_en_digital rrl_run_digital] [en_src VALID rrl_en_src rrl_run_src] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd}
.save v(VALID)

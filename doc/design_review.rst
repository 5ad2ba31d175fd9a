Design review
=============

The plan was reviewed before design work started. Each finding below names the case that broke the plan, how serious it was, what we changed, and the bench, row or test in this project that shows it closed. A finding whose test is not built yet says so, and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The printed Type II equations of the 0.5 V chopper DDA paper assume a buffer outside the network. With sucra's network from OUT to X1 and the load inside it, they put a lone zero at 21 kHz and the follower crosses near 94 MHz.
     - high
     - ``sucra/sizing.py`` writes sucra's own small-signal model with every term and solves for the network, gmf and the conductance at X2.
     - ``tests/test_sizing.py``; follower bench, row ``phase_margin`` at every corner
   * - R2
     - The damping condition loses the term C3 / (gm2 gm3 R2). With it the follower has 53 degrees at tt before any folding-node pole, and 44 degrees with a folding pole at 5 GBW.
     - high
     - Non-dominant pair at 4 GBW or more, every other pole at 15 GBW or more, phase margin budgeted as a sum of lags.
     - ``python3 -m sucra.sizing`` prints the predicted margin per corner; follower bench at every corner
   * - R3
     - A 60 degree budget with the pair at 2.8 GBW leaves nothing for the other poles, and ss_cold falls to 48 degrees.
     - high
     - As R2.
     - As R2
   * - R4
     - The bridge and bench buffers hung on the macro supply, so power would read 3.4 mW and power-down current 2 mA.
     - high
     - The bridge and buffers have a supply of their own (``vbench``), and only the VDD and VREF pins are metered.
     - ``benches/fixture.spice``; wakeup bench, row ``power``
   * - R5
     - Noise referred to a supply divides by a gain near zero.
     - medium
     - Noise is referred to ``Vsignal``, an AC source in series with one bridge output.
     - noise bench, row ``noise``
   * - R6
     - Wake-up counted only the bias start-up. The chopped loads' gate lines, a floating X1 and a drooping OUT took ss_cold to 192 to 218 us.
     - high
     - Bias boost from EN until READY, X1 and X2 held in power-down and released by READY, wake-up budgeted term by term.
     - wakeup bench at every corner; startup bench; row ``model_wakeup``
   * - R7
     - The offset budget was spent by the input pairs alone, and the ripple formula gave 132 mV, not the 120 mV budgeted.
     - medium
     - Quadrature budget over every chopped device with areas, sigma 0.25 mV, 90 mV triangle plus 15 mV of edges.
     - offset bench, rows ``offset_mc`` and ``ripple_mc`` over 10 samples
   * - R8
     - CHO and CHM opening together in the non-overlap gap dumped charge into the folding nodes and stepped OUT by about 27 mV at each edge.
     - medium
     - CHO and CHM make before they break, CHA and CHB break before they make.
     - ``sucra_clk`` phases; offset bench, rows ``offset`` and ``ripple_mc``
   * - R9
     - A supply ramp timed from its start hides most of the ss_cold start-up, and a slow ramp could hide a zero-current state.
     - medium
     - Start-up is timed from VDD reaching its final value, with ramps of 20 us and 1 ms.
     - startup bench at every corner, row ``bias_startup``
   * - R10
     - In power-down an OUT hold switch drew 3.3 uA from VREF, the divider 2 uA, and A3 kept conducting.
     - medium
     - No OUT hold, the divider opens at its OUT end, EN turns A3's driver off, and power-down current counts VDD and VREF after a real EN fall.
     - wakeup bench, row ``powerdown`` at ff_hot
   * - R11
     - Holds released at EN let OUT droop for up to 20 us before the output stage could drive.
     - low
     - Holds release on READY from the bias block.
     - wakeup bench

Second review
-------------

Two more cases were found later by reading the plan and the specification. We ran the shortest simulation that shows each, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The pin table set no maximum on the CK1 and CK2 non-overlap, and CHO and CHM conducted together for the whole gap. The cascode mismatch then reached X1 undivided. On a mismatch sample at tt the offset was 114 uV with a 100 ns gap and 290 uV with 1 us, against the 150 uV limit.
     - high
     - The demodulator phase comes from a latch in ``sucra_clk`` and changes at the rising clock edges with a fixed overlap of 7 to 17 ns. The pin table allows 100 ns to 1 us. Over ten samples the offset at 1 us is within 1 uV of the offset at 150 ns.
     - row ``offset_long_gap`` of ``signoff/sucra.toml`` (1 us gap, 10 samples at tt); rows ``offset_mc`` and ``ripple_mc``
   * - S2
     - A counter of chop edges behind a direct EN pass can raise VALID 50 us early (at 150 us, before a 161 us wake-up at ss_cold), and an EN_REQ low pulse between edges restarts the macro while VALID stays high.
     - medium
     - sucra_ctrl registers EN_REQ through two CK1 registers, so EN changes only at a chop period start, raises VALID at the fourth CK1 edge after EN rose and clears it in the cycle that EN falls.
     - row ``logic_bench`` (EN_REQ at arbitrary phases, low pulses shorter and longer than a period, trim writes and resets); own row ``valid_after_settle``

Review of the first circuit
---------------------------

The first circuit was run at the specification's crossings and over the 10-sample mismatch run, which CI does not run, and the plan for the layout, the model and the logic was read against it. Figures below are from the schematics unless they say otherwise. P2 to P4 belong to the model and the logic, and their rows were added with them.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The gain is 100 gmA / gmB, which in weak inversion is the ratio of the tails, two nfet_01v8 of 2.8/4 um. Over the 10-sample run at tt the gain ran from 97.70 to 101.38.
     - high
     - Tails of 14/20 um (280 um2, 0.28% ratio sigma in a scratch .op of the schematic over 10 mismatch seeds), drawn in the pairs' common centroid. Two more terms were found on the way. The divider's bottom leg was one unit with 0.3% sigma, and is now four strings of four. The residual offset enters the figure as vos over the 5 mV input, and the PMOS cascodes' mismatch set most of it (16.6 uV of offset per mV in a scratch .op with each phase held), so they grew from 20/2 to 40/4 um.
     - own row ``gain_mc`` (99 to 101 over 10 samples at tt): 99.32 to 100.35
   * - L2
     - At ff, 1.62 V and 105 C the gain fell to 98.77 and the offset reached 135.8 uV over 10 samples.
     - high
     - The drain units of the PMOS source stacks sat 39 mV from saturation and the mirror-side PMOS cascode 43 mV, so the first-stage gain fell to about 600 and the offset of A2's reference level reached the input. The sources are now 3 x 80/12.5 um at Vov 0.28 V and the cascode bias diode sets the folding nodes 0.42 V below VDD. Every signal-path device keeps 88 mV or more beyond saturation at ff and ss, 1.62 V, 105 C and at ss, 1.62 V, -40 C.
     - own rows ``gain_hot_low`` (99.68) and ``offset_mc_hot_low``; ``make crossings``
   * - L3
     - The sizing script held about 2,000 operating-point numbers pasted from scratch runs with ideal bias currents, which put ss_cold at 1694 kHz and 52 degrees where the bench measured 817 kHz and 67 degrees.
     - medium
     - ``sucra/characterize.py`` takes them from the follower bench at each locked corner with the real bias and writes ``sucra/operating_points.py``, which says that it is generated.
     - ``make sizing-check`` rewrites the table identically; ``tests/test_characterize.py``
   * - L4
     - The tester accepted a part with its bias off (0.93 pA at mid code) by clamping the code to 15.
     - medium
     - A computed code outside 0 to 15 is a tester reject, and the bench exits non-zero.
     - ``tests/test_trim.py``
   * - L5
     - The phase margin took the first unity-gain crossing only.
     - low
     - Every crossing is found and the worst margin is taken.
     - ``tests/test_measure.py`` (three crossings, worst last and worst first)
   * - L6
     - In a 1 ms supply ramp READY rises up to 186 us before VDD is final, so the holds on X1 and X2 release at low supply.
     - low
     - No change to READY. The amplifier is biased and tracks the ramping VREF and bridge, so little is left to settle when VDD becomes final.
     - own row ``wakeup_after_ramp``: 64 to 83 us after VDD is final at ss_cold, tt and ff_hot
   * - P1
     - The tails' ratio is not chopped, and the layout plan matched only the pairs.
     - high
     - The tails join the pairs' common centroid in the drawn core.
     - ``layout/sucra_core.tcl``; row ``gain_mc`` on the extracted core
   * - P2
     - A model timed by the follower's crossover predicts the wake-up 24% off at ff_hot.
     - high
     - The model takes its two closed-loop poles from an .ac at gain 100 with the choppers held, clamps, slew and release from a large-step bench at gain 100, and the moment and state at which the loop takes OUT from the start-up bench. The follower's figures are not used.
     - row ``model_wakeup`` at ss_cold, tt and ff_hot on the extracted core; ``tests/test_parameters.py``
   * - P3
     - VALID counted from EN_REQ rises after the tt wake-up, so a settling check alone cannot catch it.
     - high
     - The Verilator bench around the model checks EN, TRIM and VALID at every CK1 edge against a reference of the rule written apart from the RTL, and also counts VALID high while the model's period average is outside 0.5%.
     - row ``logic_bench``; planted fault ``tests/faults/valid_from_request.patch`` (VALID counted from the first synchroniser register) fails it; ``tests/test_logic.py``
   * - P4
     - No macro bench drove EN through the logic.
     - medium
     - The wakeup bench runs sucra_ctrl under Icarus by d_cosim, raises EN_REQ at an arbitrary phase of the chop clock and prints the time from the wake-up to VALID.
     - own row ``valid_after_settle`` (t_valid - t_wake at least 0) at every corner; planted fault ``tests/faults/cm1_twice_area.patch`` makes it negative at ss_cold
   * - P5
     - A configuration of kind analog cannot include the lock of kind models.
     - medium
     - ``signoff/sucra_core.toml`` of kind analog includes its own locked limits with the row ``phase_margin_drawn``.
     - ``signoff run signoff/sucra_core.toml``

Review of the drawn core, the model and the logic
-------------------------------------------------

The landing with the drawn core, the model and the logic was run outside CI on the extracted core at the crossings, with inputs of both signs, and with Magic's antenna check. Figures in the fix column are from the extracted core unless they say otherwise. D6 to D9 belong to the model and the logic, and were closed with the ripple-reduction mode.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The startup bench read the tester parked behind 1 TOhm, so ``bias_startup`` timed a 1 pA leakage, and the ramp cases printed 0 us against the record's own end.
     - high
     - The tester holds IBTEST at VDD/2 in every case, each case is timed to the current of a long EN-high run at the same corner, which must lie within 30% of the trimmed reading, and VREF and the tester ramp with VDD. The model's tau_bias comes from the same current.
     - row ``bias_startup``; ``tests/test_startup.py`` (a stuck, wrong or drifting bias fails); row ``model_wakeup``
   * - D2
     - Noise at ss, 1.62 V, 105 C with high passives was 79.9 nV/rtHz against 80.
     - high
     - The first stage runs at 1.4 times its current (tails 19.6/20 um, PMOS sources 3 x 84/12.5 um at the same Vov), with the network re-solved by ``make sizing`` (Cm1 49.3 um, Cm2 27.3 um). That crossing now gives 64.8 nV/rtHz, and every signal-path device keeps more than 50 mV beyond saturation at ff, 1.62 V, 105 C (69 mV at worst on the schematic).
     - own row ``noise_hot_slow``; ``make crossings`` (``doc/crossings.md``)
   * - D3
     - READYB and EN tracks across whole channels gave antenna ratios of 966 and 650 against 400.
     - high
     - Tracks end at their last connection and gate-only ports take a metal4 jumper.
     - ``make antenna`` in ``make test``; the ``antenna`` 'tool:' row in ``signoff/pending``
   * - D4
     - -5 mV woke 30 us later than +5 mV, since the holds started the loop's slow state near VREF + 0.3 V.
     - medium
     - X1 is held through 194 kOhm to VSS, and READY waits for a settling ramp after the boost, so the first stage's gate lines have settled when the holds release (``doc/failures.md``). At tt the two signs wake in 127.6 and 129.3 us on the extracted core, and at the crossings the two differ by at most 17 us.
     - own rows ``wakeup_negative`` and ``valid_after_settle_negative`` at every corner; ``make wakeup-curve``
   * - D5
     - OUT rose 0.64 to 0.79 V above VREF between EN and READY, because X2 followed LOAD2 while A3 could conduct.
     - medium
     - X2 is held at VDD until READY, so the output stage stays off and OUT released.
     - wakeup bench waveform (``doc/wakeup_tt.png``)
   * - D6
     - The model's slew limits were the dominant pole's slope on a wound-up step, and only the crossing time was compared.
     - medium
     - Until READY the model's OUT is released and decays toward VSS through the load, as the transistors' does. The rise slew is read on the start-up bench, where the loop takes OUT from VSS with its integrator held rather than wound (3.8, 2.4 and 2.6 V/us at tt, ss_cold and ff_hot on the extracted core), and the fall has no slew limit, since no step at gain 100 makes OUT fall without winding the loop. The model bench prints the RMS difference of the two period-average traces over the first 200 us and the wake-up at -5 mV from a copy of the deck with EN driven directly.
     - model bench figures at every corner
   * - D7
     - The model's THD came from a cubic fitted with the choppers held, and missed the chopper's dynamic second harmonic.
     - low
     - ``make thd`` runs a 20 ms transient of a 100 Hz, 5 mV sine at tt and at ff, 1.62 V, 105 C on the extracted core and records its period-averaged THD (-81.3 and -80.7 dBc). The datasheet gives the model's THD as the static part beside them.
     - ``make thd`` (``doc/thd.md``); datasheet
   * - D8
     - sucra_ctrl released RST_N asynchronously, and the settling count judged the period after VALID rose.
     - medium
     - RST_N clears a two-register synchroniser on CK1 at once, and every other register leaves reset at its second edge, with RST_N a false path in the flow. The settling count judges every VALID-high period from the one that ends at VALID's rise, with ss_cold's parameters and inputs of +1, -1, +5 and -5 mV. The VALID fault now gives 98 mismatches and 40 unsettled periods there. The flow prints register-to-register setup and hold slack.
     - rows ``logic_bench`` and ``logic_settling``; planted faults ``valid_from_request`` on both; flow figures; ``tests/test_logic.py``
   * - D9
     - With Cm1 at twice its area the model bench stopped at ss_cold, since two real poles cannot represent a loop shaped by a zero.
     - medium
     - The closed loop is fitted with two real poles and a zero up to 30 times its -3 dB frequency. ``make model-fault`` runs the model bench on the tree and on a copy with the Cm1 patch at ss_cold, tt and ff_hot, and the model's wake-up moves with the transistors' (+80.9 against +82.5 us at ss_cold, within 0.84%). It runs outside CI, because a sign-off fault must fail its row and the model row holds under this fault, as it should.
     - ``make model-fault`` (``doc/model_fault.md``); planted fault ``tests/faults/cm1_twice_area.patch`` on row ``wakeup``
   * - D10
     - The input devices had 24 fingers in the schematic and 20 drawn, 13 instances had generated names, no internal net was labelled and the ports lay inside the cell.
     - low
     - 4 units of 6 fingers, every instance named after its schematic device, FOLD, GATE, TAIL, CASC and HOLD labelled, every port on the boundary on metal3 or metal4 with the clocks away from the inputs.
     - LVS in ``signoff run signoff/sucra_core.toml``; the layout fault, which LVS now reports by net name
   * - D11
     - ``doc/crossings.md`` quoted schematic figures from before the drawn core.
     - low
     - ``make crossings`` and ``make mc SAMPLES=30`` ran on the extracted core, and the datasheet prints the commit and date of its sign-off run.
     - ``doc/crossings.md``; ``make datasheet``
   * - D12
     - No bench disturbed the supply, VREF or the input common mode.
     - low
     - The psrr bench gives the input-referred rejection of VDD, of VDD with the bridge supply and VREF, and of the input common mode with the choppers held, and ``make psrr-tone`` the rejection of a 10 mV supply tone at 1 and 20.1 kHz with the choppers running.
     - own rows ``psrr_vdd_1k``, ``psrr_vdd_20k``, ``psrr_ratiometric_1k``, ``psrr_ratiometric_20k``, ``cmrr_1k``, ``cmrr_20k``; ``doc/psrr_tone.md``; ``tests/test_psrr.py``
   * - D13
     - The extracted core showed 19.4 mV of edge spikes without mismatch at tt.
     - medium
     - VCP lay beside CKO1B (12.3 fF) and VCN beside CKO1 (9.1 fF), while their partner clocks coupled 0.3 and 0.2 fF. The bias lines are now kept away from the clocks, and the ripple without mismatch is 1.2 to 1.8 mV at the crossings.
     - own row ``ripple_edges`` at every corner
   * - D14
     - The wakeup bench failed or hung in a folder with capitals in its path.
     - high
     - The deck names ``sucra_ctrl.vvp`` relative to the run folder, which is ngspice's working folder, and the bench loads the program in Icarus by that name before any run, so a program that cannot load stops the bench at once. The hang itself is a lost wake-up in ngspice's Icarus shim.
     - ``tests/test_wakeup.py`` (a run in a folder with capitals)

Review of the plan for the ripple-reduction loop
------------------------------------------------

A separate review read the specification and the plan of the ripple-reduction loop by hand calculation, before any of it was built. Each case was taken into the plan and then into the circuit, and the last column names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - With RRL_RUN alone, a power-down either cleared Ci or switched a held correction on 100 us after EN, which moves the period average by about 50 mV, and RRL_EN toggled while running left CHR running into a Ci in reset.
     - high
     - The macro has an RRL_EN pin from a sucra_ctrl register that changes only while EN is low. Port C's tail runs on RRL_EN with the bias, Ci is cleared while RRL_EN is low, and CHR closes on RRL_RUN, which falls with EN or RRL_EN. Both bits are in the logic bench's reference.
     - rows ``wakeup_rrl`` and ``wakeup_rrl_mc`` (wake-ups from the held state); row ``logic_bench``
   * - Q2
     - The start-up reference was the current trimmed at 27 C, which a PTAT bias misses by about 20% at ss_cold and ff_hot.
     - high
     - The reference is a long EN-high run at the same corner and supply, within 30% of the trimmed reading.
     - row ``bias_startup``; ``tests/test_startup.py``
   * - Q3
     - Floating Cs plates carried the output's swing since EN fell and dumped it into Ci when CHR closed, and junction leakage drifts a floating node, which no bench can show because the kit models no mismatch of junction leakage.
     - medium
     - While RRL_RUN is low both Cs plates are tied to VREF, the integrators' input level. Each Ci node has one matched switch that isolates it from READY's fall. The drift is shown by hand from the kit's junction parameters beside a bench of a 10 ms power-down.
     - row ``ripple_rrl_mc`` (after a power-down); ``make held-state`` (``doc/held_state.md``)
   * - Q4
     - A converging correction leaves -(T/4) dE/dt at X1 and moves the period average, and an overload drives port C toward its range.
     - medium
     - The wakeup_rrl bench wakes from reset and from the held state at +5 and -5 mV and recovers from an input out of range, over the mismatch run. VALID keeps its four periods, since every wake-up from reset settled with margin. The model carries the term.
     - rows ``wakeup_rrl``, ``wakeup_rrl_mc`` and ``valid_after_settle_rrl_mc``; model bench ``wake_error_rrl_pct``
   * - Q5
     - Edge spikes and the integrators' offset used the 30 mV ripple budget before the loop.
     - medium
     - Edge spikes are under 5 mV, each integrator's input pair is 10/5 um lvt, and the loop's per-period factor is at least 0.15 at every corner.
     - rows ``ripple_edges``, ``rrl_factor`` and ``ripple_rrl_mc``

Review of the repaired amplifier
--------------------------------

The landing with the honest start-up row, the raised first stage and the wake-up for both signs was rerun on a clean clone in a folder with capitals in its path, and its waveforms were read at tt on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The wakeup bench's gain is the final value over the input, so residual offset enters it, and one of 30 samples gave 98.98.
     - medium
     - The gain_slope bench takes +5 and then -5 mV in one transient with EN driven directly, since Icarus starts once in a process, and prints the slope between the two finals.
     - own row ``gain_slope_mc`` (99 to 101 over the mismatch run at tt); rows ``gain_mc`` and the locked gain rows stay
   * - E2
     - The wakeup bench loaded the program with vvp but not the library through which ngspice starts Icarus.
     - low
     - Before the run the bench opens the chain through which d_cosim starts Icarus (ngspice's ivlng.so, Icarus's libvvp.so and ivlng.vpi) in a child process and runs the program through it, and stops with a clear message when any of them fails.
     - ``tests/test_wakeup.py`` (a made-up library folder, a library that does not load, a shim without libvvp, a program that libvvp cannot run)
   * - E3
     - The drawn input sources were larger than the schematic's, and CKA1 and CKA2 coupled unequally to the four gate nodes.
     - low
     - The schematic's input devices take the drawn source junctions (185.6 um2). The chopper clocks no longer drop across the pair rows, and CHB mirrors CHA strip for strip, so every clock couples to the four gate nodes within 5.5% (CKA1 1.30 to 1.34 fF, was 1.33 to 2.45 fF).
     - ``python3 -m sucra.couplings`` on the extracted core in ``make test`` (fails on a spread over 10%); ``tests/test_couplings.py``
   * - E4
     - OUT rises 0.18 V for about 2 us after EN and jumps 0.2 V above VREF at READY, and no document says so.
     - low
     - No circuit change. The datasheet's wake-up section shows and names both.
     - ``doc/datasheet.md``, wake-up section

Review of the plan for the top cell
-----------------------------------

A separate review read the plan for the drawn macro by hand calculation. The top cell is not drawn yet, so most fixes wait for it and their rows stand in ``signoff/pending`` under ``sucra_macro``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A second wake-up with sucra_ctrl under d_cosim in one ngspice process fails or sleeps, so +5 and -5 mV could not share a session.
     - high
     - The gain_slope bench takes +5 and then -5 mV in one transient with EN driven directly.
     - own row ``gain_slope_mc``
   * - M2
     - With FB landed on VREF the macro's wake-up row still passes.
     - medium
     - Own row gain_macro_drawn with the top cell.
     - not built yet (``sucra_macro`` in ``signoff/pending``)
   * - M3
     - No figure sees the top cell's wiring of X1 and the chopper clocks.
     - medium
     - Own row ripple_edges_macro and a planted top-cell fault with the top cell.
     - not built yet (``sucra_macro`` in ``signoff/pending``)
   * - M4
     - A plain LEF makes each pin the whole net.
     - medium
     - An abstract written with ``lef write -hide``.
     - not built yet (``sucra_macro`` in ``signoff/pending``)
   * - M5
     - The offset bench's window catches the loop after four or five periods, mid-convergence.
     - low
     - Figures with the loop on come from offset_rrl, 300 to 400 us after a wake-up from the held state that follows 1 ms of running.
     - own rows ``ripple_rrl_mc`` and ``offset_rrl_mc``

Review of the drawn leaves
--------------------------

Drawing the five leaves that were still schematics opened the cases below. Each leaf's extracted layout is now what every row of ``signoff/sucra.toml`` simulates, and each leaf's own configuration holds its locked row on its extracted layout with the other leaves as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The kit's Magic generator puts every other gate contact of a short multi-finger device on the side of its strips. LVS found the clock's CKA outputs shorted to VSS, and half the fingers of the second stage's MDS without a gate.
     - medium
     - Those devices are drawn as single-finger units, with the schematics' nf set to match and W and L unchanged.
     - LVS in ``signoff/sucra_amp23.toml``, ``signoff/sucra_divider.toml`` and ``signoff/sucra_clk.toml``
   * - L2
     - The C-only extraction cannot see the metal resistance of the divider's FB and VREF lines, which sits in series with the four 8 kOhm strings from FB to VREF and moves the gain.
     - low
     - FB and VREF run on 1.2 um metal3, about 2.5 Ohm to each string's far end by hand calculation, 0.03% of the gain.
     - the hand calculation here; no row sees metal resistance, and ``gain_divider_drawn`` holds the extracted capacitance
   * - L3
     - The bias DAC and its mirror are drawn as separate single-finger units, so their drawn drain and source junctions are about twice the schematic's ad and as, and a simulation of the bias's schematic sees too little.
     - low
     - Every row simulates the extracted bias, whose junctions are the drawn ones.
     - ``bias_trim_drawn``; ``bias_trim`` and ``bias_startup`` in ``signoff/sucra.toml``
   * - L4
     - CKO1 and CKO2 also reach the clock's starved inverters and carry 7.9 and 8.2 fF of wiring against 4.0 and 3.7 fF for CKO1B and CKO2B, which lengthens the make-before-break overlap of CHO and CHM. No row reads the overlap itself.
     - low
     - The four CKO outputs leave on tracks of one length, and the extra load is on the phases' own drivers.
     - ``offset_long_gap_clk_drawn``; ``ripple_edges`` and ``ripple_mc`` on the extracted clock
   * - L5
     - Ci's bottom plates sit on the integrators' inputs XP and XN, and its plate lines run the length of two MIM arrays, so the loop's leaf carries 2.5 pF of extracted wiring that its schematic did not have.
     - low
     - Cs and Ci are common-centroid arrays of equal units whose lines mirror between the P and N sides.
     - ``ripple_rrl_drawn``; ``ripple_rrl_mc``, ``offset_rrl_mc`` and ``wakeup_rrl_mc`` on the extracted loop
   * - L6
     - The drawn bias starts more slowly. Its PMOS mirror gate line core_p, which runs through the DAC's array, carries 479 fF of extracted wiring where the schematic estimated 10 fF, and the start-up from EN at ss_cold grew from 4.59 us with the bias's schematic to 13.84 us with the bias alone extracted and 14.85 us with every leaf extracted, against 20 us.
     - medium
     - None yet. The row holds at every corner and at every crossing of the specification, the slowest being 14.85 us at ss_cold and 10.19 us at fs.
     - ``bias_startup`` at every corner; ``make crossings`` (``doc/crossings.md``)
   * - L7
     - The drawn bias raises the residual offset over the mismatch run. Over the 10 samples at tt the worst offset is 56.5 uV with every leaf extracted, 21.1 uV with every leaf but the bias extracted, and 20.1 uV with only the core extracted (``signoff sim`` of the offset bench). Over 30 samples its sigma went from 10.4 to 17.2 uV, and the gain read as a final value moves with it.
     - medium
     - None yet, and the cause is not found. The offset rows hold at 58.5 uV worst against 150 uV.
     - ``offset_mc``, ``offset_mc_hot_low`` and ``offset_long_gap``; ``make mc`` (``doc/crossings.md``); ``gain_mc`` stays pending

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The README's opening promised the loop leaves only the edge spikes, but its integrators' offset leaves 2.3 to 17.1 mV at tt.
     - low
     - The opening states that floor.
     - row ``ripple_rrl_mc``

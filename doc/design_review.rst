Design review
=============

The plan was reviewed before the design, by reading it against the specification and working each case by hand. A second reading of the plan added cases 11 to 15. Simulations of the first landing added cases 16 to 20, and a reading of the plan for the drawn blocks added cases 21 to 25. A reading of the built project added cases 26 to 33, a reading of the plan for the drawn path, the macro and the modes added cases 34 to 38, a review of the drawn path as built, with testbenches that the project had not run, added cases 39 to 45, and a reading of the plan for the chop mode, with two decks of ideal choppers on the schematic leaves, added cases 46 to 51. Case 52 came from the hold check of a chip that samples RDY. Each case is kept below with the fix that the design carries, or the reason for none, and the run or row that covers it. Rows named here are the project's own rows in signoff/akeno.toml unless the specification locks them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A mirror sized for its noise share by overdrive alone puts VGS3 above the pair's source at a 0.7 V input, so M1 leaves saturation on the 0.7 V pad.
     - high
     - M3/M4 run in weak inversion (gm/ID 13 at ss_hot) and the mirror's noise is set by 0.70 V across the rsil degeneration R3/R4 at ss_hot. M3's source sits 0.7 V above AVSS, and its body effect raises VGS3 to about 0.85 V at ss_hot, so M1 keeps 0.22 V at ss_hot and 0.7 V, not the 0.25 V asked for in case 12.
     - op bench: rows m1_saturation, m1_headroom, m2_intrinsic_gain; scan at every corner
   * - 2
     - The mirror node and M6's gate disagree, so either the systematic offset or M6's saturation fails.
     - high
     - M6 is sized for a VGS 0.2 V under VM at ss_hot, with VM taken from an operating point of M3 on its degeneration, body effect included (case 18). That keeps M6 saturated at a 0.7 V output, and the first stage's gain (M2 gm/gds of 1304 at ss_hot in the CI run of 0a0158c) books the difference as offset.
     - offset bench without mismatch at every corner (row offset_systematic, 0.3 mV); op bench row m6_saturation
   * - 3
     - The noise shares fail at ss_cold, and the noise table assumed a gm1 that the current budget did not build.
     - high
     - One design point: a 20 uA tail at gm/ID 18 (ss_hot), a 960/2 um pair (48 fingers, case 30) whose flicker share stays near 12 % at ss_cold, and at most 446 ohm in the pad rsil and the T-switch (benches/block/mux_ron.sp, ss_hot). The smaller tail keeps the pair's gate load off OUT (failure 2 in failures.rst).
     - noise bench at every corner, at 0.7, 1.0 and 1.7 V (rows noise, noise_pair_channel, noise_pair_flicker, noise_mirror)
   * - 4
     - RDY rises after the 1 us bound, and the wake count sits at the 5 us bound.
     - medium
     - SETTLE_CYCLES is 19, counted from the edge that takes the select. WAKE_CYCLES is 40, so RDY comes 2.1 us after EN, well after the measured analog wake-up.
     - ctrl_sim (row logic_bench); switch bench rows settle and settle_by_rdy
   * - 5
     - A select change during wake-up raises RDY early.
     - high
     - Separate wake and settle counters; RDY needs both.
     - ctrl_sim case with a select change at the fourth wake cycle; wake bench on transistors with the same change (row rdy_after_settling_wake)
   * - 6
     - Breaking the loop at the amplifier's INN port leaves the INN gate off the load.
     - medium
     - akeno_core_open keeps OUT and INN apart, and the stability bench closes them with Tian's injection in the wire, with the INN gate and 4 pF in place.
     - stability bench at 0.7 and 1.7 V (row phase_margin)
   * - 7
     - The controller has no DC state, and whole-path transients would overrun the CI time.
     - medium
     - Benches in which no logic acts use akeno_core with kit tie cells on the level-shifter inputs. The controller runs on transistors only in the scan, switch, wake and power-up benches.
     - the CI wall time that .ci/run prints
   * - 8
     - The level shifters power up in a random state, closing switches and releasing power-down.
     - medium
     - A defined power-up state in akeno_ls (asymmetric latch, a pull-up that needs DVDD, a MIM capacitor that lifts QB with AVDD), and the channel enables gated by the power-down copy in the AVDD domain.
     - power-up bench, AVDD first and DVDD first (rows powerup_switches, powerup_pd)
   * - 9
     - An overloaded unselected pad turns its open switch on and pulls the selected channel.
     - medium
     - T-switches with a shunt to AVSS at the midpoint.
     - overload bench: channel 0 at 1.0 V with one pad at -1 V and one at AVDD + 1 V (row overload). It runs on akeno_core with tie cells, not as a scan.
   * - 10
     - The slewing line of the switching budget was optimistic.
     - medium
     - The budget was kept; the switch bench measures the whole path from the clock edge.
     - switch bench (rows settle, settle_by_rdy)
   * - 11
     - EN low does not power the macro down if CLK has stopped, since EN passes only through a clocked synchroniser.
     - high
     - EN low clears every flop of the controller asynchronously, and only the release passes the synchroniser.
     - ctrl_sim cases with EN falling while CLK is stopped high and stopped low
   * - 12
     - At a 0.7 V input and ss_hot the first stage's gain collapses because M1 keeps only 0.14 V.
     - high
     - The mirror runs in weak inversion and the margin is judged by M2's gm/gds, above 1300 at ss_hot and 0.7 V. R3 and R4 drop 0.63 V at ss_hot, so M1 keeps its 0.25 V (doc/failures.rst, failure 5).
     - op bench rows m1_headroom and m2_intrinsic_gain; offset bench
   * - 13
     - Rows that must hold on the extracted core are planned only in a schematic configuration.
     - high
     - akeno_amp and the mux switches are drawn (layout/akeno_amp.py, layout/akeno_mux.py) and listed with their layouts in signoff/akeno.toml, so every row there simulates their extractions. signoff/akeno_amp.toml holds phase_margin and signoff/akeno_mux.toml holds noise on each block alone.
     - the three configurations in CI
   * - 14
     - The noise bench has no input level, so it can miss the worst switch resistance.
     - medium
     - The noise bench runs at 0.7, 1.0 and 1.7 V and the stability bench at 0.7 and 1.7 V; each reports its worse figure.
     - noise and stability benches
   * - 15
     - After a select change, RDY is still high for the old channel at the next clock edge.
     - medium
     - RDY is low whenever SEL differs from the channel being served, so a converter that changes SEL at one edge sees RDY low from the next.
     - ctrl_sim case with a registered user that changes SEL and then waits for RDY
   * - 16
     - The level shifter's latch sits at its switching limit: 41 ns from A to Y at sf, -40 C, 3.6 V and a 1.08 V core supply, no flip at all near 1.02 V.
     - high
     - XN1 is 12 um in three fingers, so the delay is 1.0 to 1.4 ns at every case tried and 3.1 ns at a 0.95 V core supply (failure 7).
     - ls_delay bench at every corner, ls_crossings (sf and ss at -40 C and 3.6 V) and ls_mismatch (12 samples); power-up benches
   * - 17
     - Rejection from AVSS is not measured, though AVSS carries the same ripple as AVDD.
     - medium
     - The psrr bench runs a second AC analysis with the ripple on AVSS and the pads and load on the board ground. At 1 MHz it gives about 17 dB at ss_hot, under the 20 dB of the AVDD stretch row, and is printed as a stretch row of its own.
     - psrr bench, rows psrr_avss_10k (at least 45 dB) and psrr_avss_1m (stretch)
   * - 18
     - The sizing script and M6's comment say VGS6 equals VM at ss_hot, but the gm/ID table has no body effect for M3, so VM is 0.2 V higher in the circuit.
     - medium
     - tools/size_amp.py takes VM from an operating point of M3 on its rsil degeneration, body effect included, and sizes M6 for a VGS 0.2 V under it, which keeps M6 saturated at a 0.7 V output. The comment says so.
     - tests/test_sizes.py keeps the netlist and the script in step; rows offset_systematic and m6_saturation
   * - 19
     - The wake bench wakes into the 0.7 V channel and moves to 1.0 V at the fourth wake cycle, so the direct wake into a 1.0 V input is never run.
     - medium
     - benches/wake.sp wakes straight into the 1.0 V channel and gives the locked wake row; benches/wake_select.sp keeps the select change.
     - wake bench (row wake), wake_select bench (row rdy_after_settling_wake)
   * - 20
     - Figures in the documents disagree and name no run (the ff_hot mirror share given as 9.3 %, 9.7 to 10.1 % and 8.89 %).
     - low
     - Every figure in doc/ and the README names the run that made it and its view.
     - doc/failures.rst, doc/crossings.rst, README
   * - 21
     - A circuit fault planted in a drawn cell reaches no row, because the GDS and so the extraction stay unchanged.
     - high
     - The layout scripts take every size from the schematic, so a size slip in a drawn cell rebuilds into the GDS (fault miller_cap_typo fails phase_margin). The fault that the model must see sits in the bias block, which stays schematic: bias_reference_wide fails noise on the transistors, and bias_reference_wide_model fails the refitted model's own noise row.
     - [[fault]] entries in signoff/akeno.toml and signoff/akeno_amp.toml; model bench rows model_noise_own and model_settle_own
   * - 22
     - Power-up at 0.1 ns steps costs more CPU time than the whole CI budget.
     - high
     - The clock-held case runs at every corner at 1 ns steps and the clocked case at tt alone, and the switch, wake and scan benches co-simulate the controller in Icarus.
     - powerup and powerup_clocked benches; CPU time printed by .ci/run
   * - 23
     - Rows at corners outside the locked four cannot be written, since a row varies only temperature, supply and parameters.
     - medium
     - tools/device_bench.py runs a deck at the kit's own sections (sf, fs, bcs, wcs) as a command bench with no_corners and prints one figure a case, with fixed-seed mismatch samples where asked.
     - ls_crossings, ls_mismatch and op_crossings benches
   * - 24
     - Probes and noise groups named after schematic devices fail on the extraction, which renumbers devices one a finger.
     - medium
     - The op bench and the noise split find the pair, tail, second stage and mirror by their nets in the run's own netlist; the same commands work where the amplifier stays schematic.
     - op and noise benches in signoff/akeno.toml (extracted) and signoff/akeno_mux.toml (amplifier schematic); tests/test_netlist.py
   * - 25
     - A command bench can simulate the schematic of a block beside its extraction, because ngspice keeps the first definition of a subcircuit and only warns.
     - medium
     - tools/device_bench.py drops the schematic copies of every subcircuit that the run's netlist defines and fails on ngspice's redefinition warning. The model bench builds its transistor decks the same way.
     - op and op_crossings benches (the fingers printed as m1_fingers show the extraction); model bench row model_extracted
   * - 26
     - The model's settling rows judge a fit residual, because the doublet was fitted to the same 0.7 V to 1.7 V switch on which the settling agreement is measured.
     - high
     - The model bench fits the slew rate, the doublet pole and the doublet zero to the 1.7 V to 0.7 V switch and to a small switch from 1.0 V to 1.05 V, and judges the settling agreement on the 0.7 V to 1.7 V switch, which no fit uses (failures 15 and 18). doc/model_records.rst names the record that sets each parameter.
     - model bench rows model_settle_agreement and model_settle_own at every corner
   * - 27
     - The model puts the buffer's input capacitance on every pad, since cpad was the pad's total less the mux's cin measured without the amplifier.
     - medium
     - cpad is the capacitance of an unselected pad and cin, on VIN behind ron, the selected pad's less that, both measured on the transistors with the amplifier attached. The model bench prints both pads' capacitance for the model and the transistors. The datasheet's section on the model's limits names the ideal output and the charge shared at a select change.
     - model bench figures transistor_pad_selected_pf, model_pad_selected_pf, transistor_pad_open_pf and model_pad_open_pf
   * - 28
     - Rejection depends on the source resistance, because about 2.6 pF from VIN to AVDD (the pair's bulk) puts the source into the ripple path.
     - medium
     - No design change. The psrr bench runs pad 0 through 1 to 200 kohm at 10 kHz, prints the rejection at 10 kohm as a row and the largest source that keeps 45 dB, which the datasheet states.
     - psrr bench, row psrr_10k_rs10k (at least 45 dB, every corner) and figure rs_45db_kohm
   * - 29
     - The README said that no row was unmet while the stretch row psrr_avss_1m printed 17.0 dB against 20 dB.
     - low
     - The README and the datasheet name every missed row, stretch rows included, where the results are summed up.
     - README results; datasheet tables
   * - 30
     - The layout did not hold the matching that the documents claimed. The pair's 45 fingers split 22 and 23 a row, so the centroids sat 0.58 um apart, and M3/M4 alternated in pieces of two fingers, about 9.7 um apart.
     - medium
     - The pair has 48 fingers (tools/size_amp.py rounds the count up to a multiple of four), so each row holds 24 of each device split evenly about the axis. M3/M4 are drawn A B B A finger by finger, and xmb1/xmb2 A B B A in the bias. Each layout script prints the centroid offset of every matched pair and writes it beside its GDS.
     - tests/test_centroids.py on the GDS that make builds
   * - 31
     - Suspected: a high-impedance sensor may not settle by RDY, because VIN's charge is shared with the new pad at a select change.
     - medium
     - Confirmed in part, with margin. With every pad driven through 10 kohm the switch settled in at most 536 ns (ss_hot), against 544 ns with 1 kohm, because the buffer's slewing sets the time there. At ff_hot, where the buffer is fastest, the pad's recovery shows: 499 ns against 413 ns (CI run of f516859, every leaf extracted). Both stay well inside RDY's 950 ns, so no design change was made.
     - switch_10k bench, rows settle_by_rdy_10k and rdy_after_settling_10k at every corner
   * - 32
     - Suspected: wake and power-down never run with the controller's gates on transistors.
     - medium
     - The macro's bench runs from reset at tt on the extraction of the whole macro, controller included, so the level shifters see the extracted kit gates' edges: EN wakes the buffer into the 0.7 V pad, and the switch to the 1.7 V pad follows. It prints the wake time, 0.83 us in the CI run of f97a08e. Power-down still runs with the co-simulated gate netlist, and power-up with the routed controller on schematic transistors at every corner.
     - macro_switch bench of signoff/akeno_macro.toml (row settle_by_rdy_macro, figure wake_us); powerup and powerup_clocked benches
   * - 33
     - Suspected: two crossings keep thin margins, the mirror share and the phase margin at ss_cold with bcs passives.
     - medium
     - No design change; both cases run in CI on the five extracted leaves at their own corner (9.88 % and 58.2 deg in the CI run of f516859). doc/crossings.rst comes from a run on the extracted leaves of that CI run, which found two more thin mirror shares, 9.88 % at ss and 85 C with bcs passives and 9.78 % at ff, 85 C and 3.0 V, so those run in CI as rows too.
     - noise_crossings and stability_crossings benches, rows noise_mirror_ss_cold_bcs, noise_mirror_ss_hot_bcs, noise_mirror_ff_hot_low and phase_margin_ss_cold_bcs
   * - 34
     - Drawing the bias blinds both planted bias faults, because they patch only the schematic and every row then simulates the unchanged GDS.
     - high
     - The bias script takes every size from the schematic, and both faults rerun it in their build step, so the wide reference reaches the extraction.
     - faults bias_reference_wide (row noise) and bias_reference_wide_model (row model_noise_own)
   * - 35
     - XPW of the level shifter is 0.15 um wide, under the hv PCell's 0.30 um minimum, which the PCell widens with only a printed warning.
     - medium
     - XPW is 0.30 by 60 um, the same ratio. Its current with the input high is 190 nA at ff_hot (benches/block/ls_powerup.sp, schematic), and the power-up, delay and crossing rows run on the drawn cell.
     - akeno_ls LVS; rows powerup_switches, powerup_pd, ls_delay, ls_delay_sf_cold, ls_delay_ss_cold_high
   * - 36
     - The top metals are not free, and the stock integration run cannot power the macro.
     - high
     - The macro uses Metal1 to TopMetal1, and its supplies are TopMetal2 straps that are its pins (AVSS twice, AVDD and DVDD), clear of every capacitor, reached from the leaves' rails by via stacks and TopMetal1 columns. The controller's Metal5 straps meet the AVSS and DVDD straps through TopVia1 and TopVia2. The LEF (tools/lef.py) obstructs Metal1 to Metal5 over the whole macro, less a 0.5 um window at each Metal3 pin, and TopMetal1 where the macro draws it. The integration design (flow/integration) has a power script of its own: global connections for DVDD, AVDD and the one ground, TopMetal2 stripes across the macro between its AVSS and AVDD straps where it has no capacitor, and a macro grid of TopMetal1 stripes in columns that the LEF leaves free, each landing on a strap of its own net. In the CI run of 9c3846b the lef check passed on signoff/akeno_macro.toml (size, 15 pins, no metal outside a pin or obstruction), and the integration run gave 0 routing violations, 0 unconnected macro pins of 15 with the supplies counted, and worst setup and hold slack of 39.046 and 39.602 ns and 0.284 and 0.120 ns at the slow and fast corners.
     - signoff's lef check on signoff/akeno_macro.toml, with the planted fault lef_topmetal1_dropped; rows integration_route, integration_unconnected_pins and the four integration slack rows; tests/test_lef.py and tests/test_integration.py
   * - 37
     - Low power breaks the mirror share and thins the phase margin.
     - medium
     - Belongs to the low-power mode, which is not built yet; it stands in signoff/pending.
     - signoff/pending
   * - 38
     - The open-pad row fails at ss_cold with a 2.5 V threshold, because the pair runs out of headroom near 2.4 V.
     - medium
     - Belongs to sensor-open detection, which is not built yet; it stands in signoff/pending.
     - signoff/pending
   * - 39
     - Two benches share a cached fit, and the cache's key misses what the fit reads.
     - high
     - The cache is gone. One model bench a corner fits the model to its own transistor records, runs the agreement decks and then the 200 us scan on the same fit, in its own run folder, and keeps nothing for another bench or a later run. The locked row model_scan reads model.worst_err_mv, and the lock was copied again. In the CI run of f97a08e the scan's worst error was 0.23 to 0.43 mV over the four corners.
     - model bench at every corner (rows model_noise, model_scan and the model's own rows); signoff lock
   * - 40
     - The clamp's discharge path is drawn at the PCell's minimum metal, 0.8 um of Metal1 from PAD to the NMOS.
     - medium
     - Each primary device has 20 fingers, and every drain and source strip is 0.6 um of Metal1 under a 0.7 um Metal2 strap over its length, joined by a column of vias, with 5.5 um rails of Metal1 and Metal2 (failure 19). layout/akeno_clamp.py reads its GDS back and prints the narrowest cut from the PAD pin to each rail, 11.0 um, through 319 vias on each path. No HBM level is simulated or claimed.
     - tests/test_clamp_layout.py (narrowest cut at least 10 um, via counts); signoff run of signoff/akeno_clamp.toml (drc, lvs)
   * - 41
     - The pad NMOS has nothing to collect the carriers that an overloaded pad injects.
     - medium
     - Double guard rings as pad cells have them: the NMOS in a ptap ring on AVSS inside an ntap ring on AVDD, the PMOS in an ntap ring on AVDD inside a ptap ring on AVSS. The injected current is not simulated, because neither the compact models nor a capacitance-only extraction can show it, and the datasheet says so.
     - tests/test_clamp_layout.py (both rings close around each primary device, ntap rings 1 um wide, nBuLay 1 um inside NWell); LVS of akeno_clamp
   * - 42
     - bias_start judges VBP against 1 % of its absolute value, about 17 % of the current.
     - low
     - The amplifier has a supply source of its own in benches/block/bias_start.sp, and the row judges its current (tail and second stage) within 1 % of its final value. On the extracted bias it settles in 0.51 us at worst (ss_cold, CI run of f97a08e), against 1 us.
     - row bias_start of signoff/akeno_bias.toml at every corner
   * - 43
     - clamp_leak is measured at the less leaky end of the input range.
     - low
     - The bench holds the pad at 1.7 V and then at 0.7 V and prints both, and the row judges the larger: 1.43 nA at ff_hot on the extracted clamp in the CI run of f97a08e, at the 0.7 V end.
     - row clamp_leak of signoff/akeno_clamp.toml
   * - 44
     - The bias mirror's dummies sit on their own diffusion, so xmb1 holds both diffusion ends.
     - low
     - The mirror is one continuous active of six fingers, a dummy, A B B A and a dummy, with the dummies' gate, source and drain on IBIAS, which LVS drops as shorted. The script stops if the row would not end on IBIAS, and the centroid offset of xmb1 and xmb2 stays 0.000 um.
     - tests/test_bias_layout.py (one diffusion, shorted dummies at both ends, symmetric order); tests/test_centroids.py
   * - 45
     - The controller's switching current returns through the analog ground, and no bench shows it.
     - medium
     - The macro's bench reaches AVDD, DVDD and AVSS each through 1 nH and 0.5 ohm, with 100 pF at the macro's supply pins, the sensors on the board's ground and the load on the die's AVSS, and judges OUT against the die's AVSS. In the CI run of f97a08e the die's ground moved by 16.7 mV peak to peak, the macro drew 2.79 mA at peak and 14.9 uA on average from DVDD, and OUT stayed within 0.70 mV after RDY (0.17 mV at the clock edges). Before RDY the ground rings by about ±1 mV for 2 to 3 ns after the clock edges at which the controller's counters toggle, so the switch settles within 1 mV to the end of the record 853 ns after the select edge, against about 440 ns with ideal supplies. The datasheet gives the network as integration guidance.
     - macro_switch bench of signoff/akeno_macro.toml (row settle_by_rdy_macro; figures rdy_err_mv, clk_edge_err_mv, idvdd_peak_ma, idvdd_mean_ua, ground_pp_mv)
   * - 46
     - Chopping leaves the systematic offset, so offset rows judged against zero fail at every corner.
     - high
     - Without mismatch the two phases give the same offset, because the first stage holds its output about 0.21 V under the mirror's node in both, so the two-phase mean is offset_systematic itself (-54 uV at tt). offset_chopped judges 3 sigma of the two-phase mean of 30 samples less the same mean without mismatch, taken in the same run with the kit's mismatch switched off (3 sigma of 30 samples within -18.0 to 22.1 uV at tt, against 0.31 mV with PHASE low alone in the 30 samples of the CI run of 5d030cc, less than the 0.44 mV at 3 sigma that the kit's mismatch coefficient gives for the input pair alone), and chop_residual judges against the same corner's two-phase operating point. The model has a fixed offset and one whose sign follows PH, both fitted in both phases. The datasheet and the README say what chopping leaves.
     - rows offset_chopped, offset_systematic, chop_residual; model bench (phase_step figures)
   * - 47
     - A low-frequency noise row that cannot fail, and a suppression that a converter averaging one pair a result does not see.
     - high
     - lf_noise_chopped demodulates the pair's and the mirror's contributions at 5 kHz, for a converter that alternates PHASE every 100 us and averages many pairs, by folding their density from the odd harmonics with the weights 8/(pi² k²), and keeps the rest as it is; limit 0.2 uV rms, with the unchopped figure printed beside it (0.060 to 0.126 uV rms over the corners against 1.38 to 1.72 uV unchopped, CI run of 5d030cc). The known-answer tests hold white noise unchanged and pure 1/f noise to 7ζ(3)/pi² of its density at 5 kHz. The datasheet gives the one-pair case, K ln 2 (0.53 to 0.66 uV rms).
     - row lf_noise_chopped at every corner; tests/test_noise_split.py
   * - 48
     - Behind a gate chopper no transistor's gate is on INP or INN, so the benches lose the pair.
     - medium
     - The pair's gates are the nets g1 and g2, labelled in the layout with d1 to d4, pa, pan, pb and pbn. The op bench, the noise split, the crossings, the datasheet and the model bench find the pair by g1 and g2, and the chopper's switches and drivers form a noise group of their own (chopper, 2.2 to 6.0 % of the noise power at 10 kHz over the corners and inputs in the CI run of 5d030cc). The noise, share and op rows run with PHASE low and, as rows named _phase_high, with PHASE high.
     - noise, op, stability and psrr benches at every corner in both phases
   * - 49
     - PH and PHB overlap at a phase edge and short the mirror's node to the Miller node.
     - medium
     - The phases come from CH and CHB of the sixth level shifter through two cross-coupled NOR gates, each followed by two inverters that drive the switches, so one set is open before the other closes. With no overlap, the charge that the switches inject still kicks OUT (35 to 58 mV over the corners in the CI run of 5d030cc), and the buffer recovers within the 950 ns before the sample (the residual is within 0.043 uV at every corner and 0.032 uV with mismatch, against 20 uV).
     - row chop_residual at every corner and chop_residual_mismatch at tt (figure kick_mv)
   * - 50
     - The new transients cost more CPU than the budget holds.
     - medium
     - chop_residual runs on akeno_core from its operating point, with PHASE through a kit buffer and its level shifter, two toggles and a record of 2 us at reltol 1e-6, and RDY's timing stays with the logic bench. The PHASE-high rows rerun the noise, psrr, stability and op benches. Together with the offset bench's two further operating points in each run and the fault mirror_chopper_fixed, which runs the 30 offset samples again, they raised CI's CPU time, which stays on signoff/pending (ci_cpu_time) with the figures of the CI run of 9ff953e, and the README's table by bench names each of them.
     - .ci/run's CPU total; README's table by bench
   * - 51
     - RDY is not gated by PHASE.
     - medium
     - RDY is also low while the PHASE pin differs from the phase served, a new phase reloads the settle count, and PH is cleared with EN. The logic bench checks a phase change alone, with a select at the same edge, during wake and with EN low, and the RTL bench of the macro's Verilog view checks four phase changes.
     - rows logic_bench, logic_reset; tests/test_views.py (RTL bench)
   * - 52
     - RDY's arcs are its longest paths, so a chip's hold check on RDY passes early.
     - medium
     - Earliest arcs, one per output edge, from OpenSTA's shortest paths on the routed controller stand beside each.
     - rows rdy_earliest_arc_slow, _fast

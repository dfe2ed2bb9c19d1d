Design failures
===============

Each failure met in design, with its cause and fix. Figures come from schematic simulations at the corner named unless a failure names another view.

1. Pair flicker estimated four times too high
---------------------------------------------

The first sizing asked for a 4220/6 um pair to hold its flicker noise below 10e-18 V2/Hz at 10 kHz. The gm/ID tables took PSP's operating-point flicker figure sfl, given at 1 Hz, and divided it by f. The kit's PMOS has a flicker exponent of 1.152, so at 10 kHz the tables read about four times the flicker that .noise gives. tools/gmid.py now divides by f to the model's exponent, which agrees with the known case of benches/block/noise_known.sp.

2. Phase margin of 48 degrees at ss_cold from the pair's gate load
------------------------------------------------------------------

A 30 uA tail with a 1280/2.8 um pair left 48 degrees at ss_cold and 52 at ss_hot, with the unity-gain frequency near 3 MHz. The pair's bulk is tied to AVDD, so M1's gate-to-bulk capacitance (3.3 pF) and half its gate-to-source capacitance load OUT beside the 4 pF, and the output pole fell to about twice the crossing. The mirror doublet near 1.7 MHz (R3 against the M3/M4 gates) took a few more degrees. The tail went to 20 uA and the pair to 900/2 um, which halves its gate area at the same gm/ID, and the nulling resistor went from 0.6 to 6 kohm so its zero sits on the output pole. The margin is now 73 degrees at tt with the INN gate in place (stability bench).

3. Settling of 850 ns after slewing
-----------------------------------

With Cc at 6.9 pF and a 0.6 kohm nulling resistor, a 1 V input step settled to 1 mV in 790 to 850 ns at ss_hot. Slewing at 2.6 V/us took 330 ns and was followed by a 90 mV overshoot. Cc went to 3.3 pF with the larger nulling resistor, and the same step now settles in about 500 ns at ss_hot.

4. Timestep too small at IBIAS in whole-path transients
-------------------------------------------------------

Whole-path transients stopped with 'timestep too small' at the IBIAS node, at 0.5 us of a power-up and near 3 us of the switch bench. The node held only the NMOS diode's gate and 20 fF of wiring against an ideal current source. A 0.6 pF MIM capacitor from IBIAS to AVSS now filters the pin, which also keeps noise picked up on the bias wire out of the mirror, and the runs complete.

5. M1 keeps 0.22 V at ss_hot and a 0.7 V input
----------------------------------------------

M3's source sat 0.7 V above AVSS on R3, and the body effect raised VGS3 from the 0.6 V of the gm/ID table to 0.85 V at ss_hot. M1 then kept 0.22 V of source-drain voltage at a 0.7 V input, against the 0.25 V budget. A wider M3 (200 and 300 um) gained 20 to 40 mV but put the mirror doublet lower and slowed a 1 V step from 500 to 620 and 760 ns (schematic trials at ss_hot, decks not kept). R3 and R4 cut to 90 % of their length (l=45u, b=74) gave M1 0.31 V and a mirror share of 9.71 % at ff_hot, and cut to 80 % gave 0.40 V but 10.68 %, past the 10 % allowed (signoff sim of the op bench at ss_hot and the noise bench at ff_hot, schematic). tools/size_amp.py now sets the drop across R3 to 0.63 V at ss_hot and keeps 75 legs, which the interleaved layout needs as an odd count, so each leg is 45.5 um. With VM lower it widens M6 to 12 um and shortens Rz to 200 um. On the schematic M1 then keeps 0.302 V at ss_hot and the mirror takes 9.62 % at ff_hot (signoff sim of the op and noise benches).

6. Timestep too small at the clock edges of the controller
----------------------------------------------------------

With the controller on transistors, the switch, wake, scan and power-up benches stopped with 'timestep too small' at three of the four corners, each time during a 1 ns clock edge, at the bench's clock buffer or inside a flip-flop. The same stop came from 20 toggling kit flip-flops on one clock with nothing else in the deck, and from the controller alone, so the amplifier was not its cause. Once a time point fails, every smaller step fails too, down to 6e-21 s. Gear order 2, tighter or looser tolerances (reltol, abstol, vntol, chgtol, trtol), more iterations, gmin, shunt resistors of 1 and 100 Gohm, wire capacitance on every controller net, faster or slower clock edges, a stronger clock buffer and a maximum step of 0.25 or 0.5 ns each moved the stop to another edge or another corner. A maximum step of 0.1 ns, a tenth of the clock edge, let the 20-flop deck run at all four corners, the controller alone at tt, ss_hot, ff_hot and ss_cold, and the switch bench at tt, ss_hot and ff_hot. The benches in which logic acts now run with that step and the KLU solver, which keeps ss_cold near the time of the other corners (the controller alone at ss_cold did not finish in 25 minutes without it). The cost is CPU time: the scan bench, 10.25 us of the whole path, took 25 minutes of CPU at tt.

The switch, wake and scan benches now run the controller as its Yosys gate netlist in Icarus through d_cosim, with kit buffers on DVDD driving the level shifters, and need no step limit below 1 ns: the switch bench took 8.4 s of CPU at tt against 558 s, and gave the same settling time (430.98 ns) and error (0.049 mV). The power-up bench keeps the controller on transistors with its clock held low at every corner (1 ns steps, 112 s of CPU at tt and 288 s at ss_cold), and runs clocked at tt only. There it finishes at 1 ns steps: 260 s of CPU with the extracted amplifier and mux, against 932 s at 0.1 ns with the schematics, and no switch closes in either. One switch run with the controller on transistors stays at tt (rows settle_by_rdy_gates and rdy_after_settling_gates).

7. Level shifter latch at its switching limit
---------------------------------------------

XN1, 4 um wide, pulled QB down against XP1 and XPW with only the core supply on its gate. From A rising to Y rising it took 8.9 ns at ss_cold, 17.5 ns at ss, -40 C and 3.6 V, and 41 ns at sf, -40 C, 3.6 V and a 1.08 V core supply, where it stopped flipping altogether near 1.02 V (benches/block/ls_delay.sp). A late switch or power-down release eats into the 0.95 us settling and lets RDY rise early. XN1 is now 12 um in three fingers: the same cases take 1.1, 1.1 and 1.0 ns, 3.1 ns at a 0.95 V core supply, and at most 1.13 ns over twelve mismatch samples at sf, -40 C and 3.6 V. The power-up state is unchanged (benches/block/ls_powerup.sp at tt, ss_cold and ff_hot, and the power-up bench). Rows ls_delay, ls_delay_sf_cold, ls_delay_ss_cold_high and ls_delay_mismatch keep the cases.

8. Operating point unsolved at fs and -40 C
-------------------------------------------

At fs, -40 C and 3.6 V the operating point of the core failed with 'timestep too small' at the IBIAS node for 0.7 V and 1.7 V inputs, while a transient from a ramped supply settled the output to 0.69998 V at a 0.7 V input, so the circuit itself works there. The benches fed IBIAS from an ideal 10 uA source. They now give that source 100 Mohm of output resistance, which moves the bias current by under 0.1 %, and the core's operating point converges there for the offset and op benches. The stability bench's operating point still failed at fs, -40 C and a 1.7 V input. With ngspice's rshunt option at 10 Tohm, or with the KLU solver, it converges and the phase margin is 69.6 degrees, so the crossings script runs every case with that shunt. Row m1_saturation_fs_cold keeps the case in CI. With the clamp, bias and level shifter extracted too, the op bench's own operating point failed there again ('DC solution failed', every node not a number, op_crossings in the CI run of 9b701b4), so the op bench now carries the same 10 Tohm shunt, which converged on that run's deck.

9. M1 out of saturation at sf, 85 C and wcs rsil
------------------------------------------------

The crossing of slow NMOS, fast PMOS, 85 C, a 3.0 V supply and wcs rsil is the worst case for the mirror node: VGS3 and I·R3 are both at their highest while the pair's source sits lowest. At a 0.7 V input M1 kept 0.169 V of source-drain voltage and 0.041 V of saturation margin (op_crossings bench, extracted amplifier) against the 0.05 V of row m1_saturation. The shorter R3 of failure 5 mends it: on the schematic M1 keeps 0.250 V and a margin of 0.123 V there (signoff sim of op_crossings), and row m1_saturation_sf_hot keeps the case.

10. One co-simulated controller a process
-----------------------------------------

The wake bench first ran its two cases in one deck with a reset between them. The second run of the d_cosim controller reported 'mismatched XSPICE/co-simulator input counts: 5/0' and never raised RDY, because the Icarus image loads once a process. Each case is now a deck of its own (benches/wake.sp and benches/wake_select.sp).

11. Two layout builds at once
-----------------------------

The kit's PCell library writes preprocessed modules under fixed names in the temp folder and deletes them after import. The sign-off builds the GDS of two planted faults at the same time, and one build stopped with 'No such file or directory: /tmp/via_stack_code_pre.py'. layout/pcells.py now gives the library a temp folder of its own for the import.

12. Model rejection 60 dB too high
----------------------------------

The model first added its supply gain to OUT and took its error from OUT, so the supply term sat inside the loop and was divided by the loop gain. Its rejection at 10 kHz came out at 134.8 dB against the transistors' 74.0 dB (model bench at tt, amplifier and mux extracted). The error is now taken from the output pole's node, ahead of the supply term, and the model follows the transistors within 0.5 dB at 10 kHz and 1.2 dB at 1 MHz there.

13. Model settling a fifth slower than the transistors
------------------------------------------------------

With the mirror doublet placed by the loop-gain fit (1.35 and 2.14 MHz at tt), the model's switch from 0.7 V to 1.7 V settled in 542 ns against the transistors' 452 ns (model bench at tt, amplifier and mux extracted), with a tail that decayed at about 63 ns against 35 ns. Moving the doublet from the output to the first stage's current, where the mirror acts, changed little. The model bench now fits the doublet to the transistors' step after its first pass through the target, on a coarse grid and then locally, with each difference weighted by the distance from the target plus 1 mV. The two settling times then agreed within 6 % at every corner.

14. Model bench stopped under the bias fault
--------------------------------------------

With the bias reference ten times as wide, the transistors' 1 V step had not settled at the end of the 1.6 us record, so the bench stopped before printing any figure and no figure of the model could move. The switch decks of the model bench now run for 4 us. Under the fault the transistors settle in 2.67 us and the refitted model in 2.67 us, and the model's noise at 10 kHz is 34.8 nV/rtHz (model bench at tt with the amplifier and mux extracted, in a copy with the fault applied).

15. Model settling predicted 48 % short from the falling step
-------------------------------------------------------------

Failure 13 fitted the doublet to the same 0.7 V to 1.7 V switch on which the model's settling is judged, so the agreement was a fit residual. The doublet alone was then fitted to the 1.7 V to 0.7 V switch, with the slew rate from that switch's steepest fall. The model settled the rising switch in 282 ns against the transistors' 543 ns at ss_hot (signoff sim of the model bench, amplifier and mux extracted), because the measured steepest fall left the model slewing faster than the transistors over most of the step and no doublet could make up the difference. The bench now fits the slew rate together with the doublet, to the whole falling step as well as to its tail, on a grid of 14 poles, 10 zero-to-pole ratios and three slew rates about the measured one. On the ss_cold records a grid of 8 poles and 6 ratios had stopped at a doublet that left the falling step 93 ns short (model bench, signoff sim at ss_cold), which the wider grid closes. In the CI run of f516859, with every leaf extracted, the model's rising switch settled within -1.2, -0.5, 5.1 and 1.1 % of the transistors' at tt, ss_cold, ss_hot and ff_hot.

16. Pair centroids 0.58 um apart in the layout
----------------------------------------------

The pair's 45 fingers a device split 22 and 23 between the two rows of the common centroid, so the centroids of M1 and M2 sat 0.58 um apart across the rows, and the mirror alternated M3 and M4 in pieces of two fingers, which put their centroids about 9.7 um apart. The sizing script now rounds the pair up to 48 fingers (960/2 um), so each row holds 24 of each device split evenly about the axis, and the mirror is drawn A B B A finger by finger. The layout script prints both offsets as zero to 1 nm, and the extracted amplifier passed DRC and LVS with the new pair (signoff run of signoff/akeno_amp.toml with drc, lvs and pex).

17. Power-down released during power-up at ss_cold after XPW's resize
--------------------------------------------------------------------

XPW was 0.15 by 30 um, under the hv PCell's 0.30 um minimum width, and went to 0.30 by 60 um, which keeps its current (190 nA at ff_hot with the input high, benches/block/ls_powerup.sp) but has four times the gate area. While AVDD rises with DVDD absent, that gate holds QB back against XC, so the power-down latch resolved late and pd_a fell 0.18 V below half of AVDD at AVDD 1.11 V, with AVDD first at ss_cold (signoff sim of the power-up bench with the drawn level shifter; 0.28 V on the schematic). XC went from 4 by 4 to 8 by 8 um, four times its area like XPW's gate. A deck of one level shifter with AVDD rising in 1 us then kept pd_a above half of AVDD at all four corners (schematic, deck not kept), and the delay at ss_hot rose from 1.8 to 3.0 ns on the schematic, against 10 ns. In the CI run of f516859 both power-up rows were met at every corner with every leaf extracted, and the drawn level shifter's delay was 3.81 ns at worst (ss_hot).

18. Options lost at reset, and a falling step that did not pin the doublet
--------------------------------------------------------------------------

The power-up decks set gear and KLU with an option command in their control section and then call reset before each supply order, and the model's step deck set gear and a 1e-4 relative tolerance the same way before the reset that starts its falling switch. Reset re-reads the deck and drops what the option command set: every power-up run used ngspice's default sparse solver and trapezoidal integration, and the falling switch ran at the default tolerance (the logs of the CI run of d3748f2 say 'Using SPARSE 1.3' after each reset). That run also printed 103.3 CPU-minutes, over the 100 allowed, and power-up took 18.4 minutes of it, 8.1 at ss_cold alone. The options now stand as netlist options, which reset keeps. With gear and KLU the power-up run at ss_cold stopped with 'timestep too small' at the clock tie at 2.24 us, so power-up keeps the trapezoidal integration it has always run with and takes KLU, and ss_cold then took 184 s of CPU against 487 s, with both rows met (signoff sim of the power-up bench at ss_cold, five leaves extracted).

With the falling switch at gear and 1e-4, its record moved by at most 7 mV during slewing and its settling by 0.7 ns at tt, yet the fit of slew rate and doublet moved from a 2.08 MHz pole and 2.99 MHz zero to 5.38 and 7.43 MHz, and the model settled the rising switch 24.5 % short of the transistors at tt (signoff sim of the model bench at four corners; -4.2, 2.5 and 1.2 % at ss_cold, ss_hot and ff_hot). The two doublets fitted the falling step within 2 % of each other's residual, so that step alone does not pin the doublet. The fit now also matches a small switch, from 1.0 V to 1.05 V, which the pair follows without slewing and whose tail is the doublet's, and the rising switch then settled within 2.3, 0.6, 3.9 and 1.2 % of the transistors at tt, ss_cold, ss_hot and ff_hot (same bench and view). The model's decks run without the kit's compiled models, which they do not use. For a time the model and model_scan benches shared one fit at each corner through a cache under build/model/fits, which broke the rule that benches share no results; one model bench a corner now fits, compares and runs the long scan on its own fit (design review, case 39).

19. Two primary clamps that could not carry 10 um of strap metal
----------------------------------------------------------------

The primary NMOS and PMOS of the clamp had 10 fingers of 20 um, at a strip pitch of 0.98 um. A Metal2 strap over each drain and source strip, with the kit's spacings, could not give 10 um of metal across the drains and across the sources on every cut from PAD to a rail. The devices went to 20 fingers of 10 um at the same total width and length, so each strip is 0.6 um of Metal1 under a 0.7 um Metal2 strap, and the narrowest cut is 11.0 um with 319 vias on each path (layout/akeno_clamp.py, held by tests/test_clamp_layout.py). The first drawing of the double rings failed DRC M1.b in four places, where each source plate stopped 0.03 um short of its inner ring, and the plates now run 0.5 um over the ring's side bars. The leakage moved from 1.17 nA at 1.7 V to 1.19 nA on the schematic at ff_hot, and the larger end is 1.43 nA at 0.7 V on the extracted clamp (signoff run of signoff/akeno_clamp.toml).

20. The power-down shifter's latch shorted to AVDD in the macro
--------------------------------------------------------------

The power-down copy of the level shifter has its EN tied to AVDD in the macro. The first top level tied it with a via stack on EN's Metal2 line whose landing, 0.8 um tall, reached the QB line 0.2 um below EN, so QB joined AVDD. LVS of the core without the controller found it as one cap_cmim too few, with both plates of the shifter's XC on AVDD (7 against 8 capacitors, 79 against 80 nets). The stack now stands at the end of EN's line beyond QB's, with a 0.4 um landing, joined to the AVDD column on TopMetal1, and the macro matches (signoff run of a scratch configuration of the core, then of signoff/akeno_macro.toml with drc and lvs).

21. Timestep too small at the clock tie in power-up at ss_cold with the routed controller
------------------------------------------------------------------------------------------

The power-up bench holds the clock low while the supplies ramp. With the controller typed from the routed netlist, whose clock tree hangs two buffers on CLK, the run at ss_cold stopped with 'timestep too small' inside the tie cell that held CLK, 0.68 us into the ramp with the analog supply first and DVDD still at 0 V, and it stopped there again on a second run (signoff sim of the power-up bench at ss_cold, five leaves extracted). Gear integration, a 1 Tohm shunt on every node and a kit buffer with its input low in place of the tie cell each let the run finish with no switch closed and power-down held, in 245 s of CPU. The buffer stands for the converter's own clock driver, as in the other benches, and needs no option that would apply to the whole deck, so the bench now holds the clock with it. Both rows were met at all four corners, in 228 to 243 s of CPU a corner (same bench and view).


22. Model fault not caught when the settling fit ran out of evaluations
-----------------------------------------------------------------------

With the bias reference ten times as wide (fault bias_reference_wide_model), the model bench at ff_hot stopped with 'settling fit failed: The maximum number of function evaluations is exceeded' (CI run of c1c65e6, five leaves extracted with the redrawn clamp and bias), so row model_noise_own gave no value there and the fault counted as not caught. The local fit of slew rate and doublet accepts only steps that lower its residual, so when it runs out of its 60 evaluations its point is still the best that it found. The bench now takes that point and stops only on a fit that fails outright or leaves a parameter that is not finite, and row model_settle_agreement judges the fit as before.

23. CI over its CPU and wall-time budget
----------------------------------------

The CI run of c1c65e6, with every configuration side by side on all eight cores, printed 154.4 CPU-minutes and 28.5 minutes of wall time, against the budget of 100 CPU-minutes and 30 minutes. The macro's bench alone takes about 18 CPU-minutes at tt, because the controller's 1,224 extracted transistors need 0.1 ns steps (failure 6): a maximum step of 0.2, 0.5 or 1 ns stopped with 'timestep too small' at the supply network's node within 0.53 us, and trapezoidal integration had passed 22 CPU-minutes unfinished (signoff sim of the macro bench at tt, not kept). The clamp's 40 primary fingers (failure 19) and the routed controller also make every whole-path run slower: in runs beside two or three others the switch bench at tt took 62.6 s of CPU on the tree of fbb5ed0 and 72.3 s on this one, and power-up 231 s at tt with the routed controller against 203 s with the synthesised one. Three changes were tried, each recorded here. The whole-path transients now converge currents to 100 pA, which took the switch bench at tt from 72.3 to 63.6 s with the same figures (436.02 and 436.01 ns, 0.0451 mV). The macro's bench takes the select during the wake count, once the buffer has woken, so its record is 2.85 us instead of 3.8 us, and it took 18.2 CPU-minutes at tt against 26.3. Runs slow each other on this machine (the switch bench at tt took 63 s of CPU alone, 75 s with four runs at once and 91 s with nine), so the whole path's configuration now runs on half the cores beside the macro's and the leaves follow it, and the CI run of f97a08e printed 142.9 CPU-minutes and 44.6 minutes of wall time. Both budgets stay unmet. The CI run of 9c3846b, with the macro's views and the integration run added, printed 107.2 CPU-minutes and 34.7 minutes of wall time, and signoff/pending holds those figures. On a machine of two cores the same run needs about as much CPU time and at least half of it as wall time, within CI's 120 minutes.

24. The controller's timing model without RDY's clock arc
---------------------------------------------------------

RDY is the AND of a flop and a compare of the SEL pins with another flop, so it has an arc from CLK and arcs from SEL0 and SEL1. OpenSTA's write_timing_model, run by the flow's abstract step on the routed controller, wrote the two combinational arcs from SEL and no arc from CLK, so a chip timed with that Liberty would leave the path from the macro's clock to the register that samples RDY untimed. The same command on the same database, with timing through the SEL ports disabled, writes the CLK arc (1.27 ns at 1 fF at the slow corner). flow/abstract_clocked.tcl makes that second model, tools/views.py takes RDY's CLK arc from it and nothing else, and tests/test_views.py requires both kinds of arc on RDY at both corners.

25. A fast-corner model with the slow corner's delays
-----------------------------------------------------

With both corners defined in one session, write_timing_model -scene fast gave every output arc the intrinsic delay of the slow corner and only its load slope from the fast one: SEL1 to RDY 0.633 ns at 1 fF, against 0.634 ns at the slow corner and 0.259 ns from a session with the fast corner alone. STA in the same session timed the path at about 0.30 ns, so the fault lies in the model writer, and swapping the order of the corners gave the same result. The abstract step and flow/abstract_clocked.tcl now run once for each corner with that corner alone defined, and the test of the two files requires every fast delay to stay under 70 % of the slow one (it is 41 % on these arcs).

26. No whole-cell obstruction from Magic's LEF writer
-----------------------------------------------------

Magic 8.3.629 read the macro's GDS with the kit's technology file and wrote its LEF. With `lef write -hide` the obstruction on each layer was the bounding box of that layer's metal, so 6 um at the right edge stayed open on Metal1, and the second AVSS strap, a labelled pin, was written as a TopMetal2 obstruction, where a chip's AVSS stripe would have been taken for a short. Painting Magic's obstruction layers over the whole cell before writing had no effect on a cell read from GDS, read-only or not, and a plain `lef write` gives obstructions that touch each pin with no room for a route to reach it. tools/lef.py writes the LEF from the GDS instead: pins from the pin shapes and their labels, Metal1 to Metal5 obstructed over the whole macro less a 0.5 um window around each Metal3 pin, and TopMetal1 obstructed as drawn. signoff's lef check passes on it, and a planted fault that drops the TopMetal1 obstruction fails that check (lef_topmetal1_dropped).

27. A power grid that stopped short of the macro's straps
---------------------------------------------------------

In the integration design the first power script laid TopMetal2 stripes along the macro's supply straps, to the die's edges. pdngen cut each stripe where it met a pin of the macro, same net included, so no stripe touched a strap and AVDD's pieces, tied to nothing, were dropped ('No shapes were created for net AVDD'). A macro grid whose TopMetal2 stripes lay on the straps made no shapes at all, and its TopMetal1 stripes were cut back to the span between the vias that they made, so a stripe with a single strap to reach vanished. The script now gives the chip TopMetal2 stripes of AVDD, DVDD and the ground across the macro between its AVSS and AVDD straps, where the macro has no capacitor, and a macro grid of TopMetal1 stripes in six columns that the LEF leaves free from the top of the macro to the bottom, each joining a chip stripe to a strap of its own net. The stock flow's final report stops on a supply pin left open ('Check connectivity failed on DVDD' in a trial without the DVDD columns), so a supply fault shows as a failed flow rather than an open pin in the integration bench.

28. No operating point for some mismatch samples with the chopper
-----------------------------------------------------------------

With the chopper in the amplifier, three of the 30 offset samples at tt (seeds 7, 11 and 17, schematic leaves) stopped with 'Transient op failed, timestep too small', every node voltage NaN, where the amplifier without the chopper had solved all 30. While ngspice searches the operating point, the phase drivers can pass through their dead state, in which both switch sets are open, the pair's drains have no dc path and its gates follow neither input. A 10 Tohm shunt on every node cured those three and lost seed 30 instead. Nodesets on the four phase nets cured the offset samples, and on the drawn amplifier the NOR outputs pa0 and pb0 needed them too, because in either phase the node between one NOR's series PMOS is held by nothing. The first CI run with the chopper (commit cfd309f) still lost the operating point at ss_cold on five leaves extracted in seven runs: the offset bench's second phase, chop_residual, and the noise, psrr and stability benches with PHASE high, and a psrr run solved its first operating point and failed the identical second one. Tried on the psrr, chop_residual and stability runs of ss_cold, a 1 Tohm shunt alone failed psrr and chop_residual, KLU or noopiter with it failed chop_residual, and a 0.1 Tohm shunt failed psrr. The benches now set the phase nets, the NOR outputs and the pair's gates (at the input's voltage) as nodesets with a 1 Tohm shunt on every node (benches/phase.inc, phase_open.inc and the chop_residual deck). All three runs solved with that. The CI run of 0e3890f then lost the noise bench's operating point at ss_cold with PHASE high, with trouble at IBIAS, whose 10 uA reference charges 100 Mohm when the bias diode is off during the search, and a nodeset on IBIAS near the diode's voltage cured that run (failure 33).

29. A microvolt residual read from six printed digits
-----------------------------------------------------

The first chop_residual deck kept its samples and operating points as ngspice variables set from printed values. A printed value keeps six significant digits, 1 uV of a 1 V output, so the residual came out in steps of a microvolt and one phase's error read exactly zero. The deck now takes every figure from the transient's plot by name, and the errors of the two phases agree to 1e-4 uV at tt.

30. A run's parameter overridden by the deck's default
------------------------------------------------------

tools/device_bench.py wrote the run's header, with its parameters, above the deck, and ngspice keeps the last definition of a parameter, so the phase = 0 of benches/phase.inc overrode phase = 1 of a PHASE-high run of the op bench, and the rows would have judged phase a twice. The tool now repeats the header's parameters after the deck's own, as signoff does for a deck, and the op bench at ss_hot with phase = 1 gives M2's intrinsic gain as 941 against 1435 with phase = 0, because M2's drain then sits on the diode node.

31. The model's offset with the wrong sign, and a phase term that lost the noise
--------------------------------------------------------------------------------

The fit takes vos from the transistors' output less input, but the model subtracted it at the input, so the model gave the transistors' dc error with the opposite sign. No row compares the two, and the error was found while fitting the phase term. The offset is now added at the input, like the noise source. The first phase term read the pin as the branch voltage V(PH, AVSS), and the model compiled by OpenVAF then lost its white noise (noise_err_db -10.2 at tt) and settled five times slower with the same card, even with vos_phase at zero. Written as V(PH) - V(AVSS) the model compiles correctly, and tests/test_model_fit.py compiles the model and checks its offset terms, phase step and noise against the card.

32. Phase margin at ss_cold with bcs passives lost to the chopper
-----------------------------------------------------------------

With the chopper in place the crossing case phase_margin_ss_cold_bcs fell to 54.3 deg against 55 (five leaves extracted; 53.9 deg on the schematic, where the amplifier without the chopper gives 57.3). The switches' capacitance on the mirror node moves the mirror's doublet down, and the gate chopper adds a pole in the feedback path. Transmission gates twice as wide gave 54.4 deg and drain and mirror switches half as wide 54.2 deg on the schematic, so neither was kept. Cc grew from 47 to 50 um square (3.3 to 3.75 pF), which gave 57.1 deg on the schematic and 57.7 deg on the extracted leaves. The switch at ss_hot now settles in 662 ns against 544 ns, within the 950 ns that RDY allows.

33. An operating point still lost at ss_cold with PHASE high
-------------------------------------------------------------

With every nodeset of failure 28 and IBIAS set near the bias diode's voltage, the CI run of 9ff953e solved every bench but one run: the psrr bench at ss_cold with PHASE high solved its operating point for three of its eight ac analyses, each of which solves it again, and lost it in the fourth (trouble with node ibias), so psrr_10k_phase_high has no value at ss_cold and stands in signoff/pending. In hand runs of that bench's deck from the CI run of 0e3890f, a 1 Tohm shunt with KLU, or with noopiter, solved it (73.1 dB), while the shunt alone or a 0.1 Tohm shunt did not. The search is sensitive to where it starts, and IBIAS can run to hundreds of volts while the bias diode is off. The next step is a reference source with a compliance limit, as a real one has, so that IBIAS cannot leave the supply range during the search.

34. RDY's arcs were its longest paths, so a chip's hold check on RDY passed early
--------------------------------------------------------------------------------

The macro's Liberty gave RDY one arc from each of CLK, SEL0, SEL1 and PHASE, and OpenSTA's write_timing_model writes the latest path for each arc. Static timing takes that one delay for hold as well, so a register on RDY was timed as if RDY changed up to 0.29 ns (fast corner) or 0.71 ns (slow corner) later than the controller's shortest path lets it, CLK to RDY rising. The integration design met hold only because its clock tree brought the capturing register's clock close to the macro's CLK pin, and the view tests held the arcs to the model writer's own output. The bench rdy_arcs now holds each Liberty's earliest arrival at RDY, read in OpenSTA, to the routed controller's shortest path, and printed leads of 0.710 and 0.290 ns on the views of 0f7d5fd. tools/views.py adds earliest arcs from the shortest paths beside each latest arc, and the leads are now 0.00000 ns at both corners (signoff sim of rdy_arcs on commit c65e058).

Two details of OpenSTA shaped the fix. It keeps only one of the timing groups that share pins, type and output edges, and a first try with one earliest group holding both edges read back with the latest delays, so each earliest group now holds one edge. It also adds the output pin's capacitance (0.5 fF on RDY) to the load before it reads a table, so the paths are timed at the table's loads less that capacitance. Linear interpolation between the table's loads lay up to 0.2 ps above the path near 1.5 fF, where the output buffer's own table bends, so each value is lowered by what the interpolation can exceed there (3.0 ps at most).


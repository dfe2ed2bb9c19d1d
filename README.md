# Akeno

Akeno is the analog input path of a precision sensor ADC, built as a hard macro on IHP SG13G2. Four ESD-protected pads feed a transmission-gate 4:1 mux, and a PMOS-input two-stage Miller amplifier in unity gain drives the converter's 4 pF sampling capacitor. A bias mirror fed with 10 uA biases the amplifier and powers it down, and a small controller on the 1.2 V core supply sequences the mux, power-down and wake-up and raises RDY when the output is valid. The input-referred noise is budgeted at 10 kHz: the input pair's channel noise carries most of it, and its flicker noise and the mirror load are held to small shares. Every analog leaf (pad clamp, mux, amplifier, bias and level shifter) is drawn by a short gdstk script on the kit's PCells, with the input pair, the mirror and the bias mirror in common centroid, and every row is judged on their extractions. layout/akeno.py places the leaves and the controller's routed GDS and draws the wiring between them, so the macro is one drawn cell, signed off on its own and simulated whole from its extraction, controller included. A Verilog-A model, fitted to the transistors at every corner, runs the records that are too long for transistors, and the controller goes through the kit's OpenROAD flow. doc/datasheet.rst is the reference manual.

```
 PAD0 ─[clamp]─┐                        ┌────────── amp ───────────┐
 PAD1 ─[clamp]─┤ IN0..3   ┌──────┐ VIN  │ choppers, M1/M2 pair,    │ OUT
 PAD2 ─[clamp]─┼─────────►│ mux  ├─────►│ M3/M4 mirror, M6/M7 2nd  ├──┬──► to 4 pF
 PAD3 ─[clamp]─┘          └──▲───┘      │ stage, Cc with nulling R │  │
                             │ S, SB    └──▲───────────▲────────▲──┘  │
   SEL1:0, PHASE, EN, CLK    │             │ INN ◄─────┼────────┼─────┘
          RST_N ─►[ctrl]─►[ls x6]──────────┼───── PD, PDB, CH    │
             (DVDD)  │       (AVDD)        │ VBP, VBN            │
                     └──► RDY           [bias] ◄── IBIAS (10 uA in)
```

The drawn macro keeps the pads on its left edge, OUT and IBIAS on its right edge and the digital pins on its top edge, with the level shifters between the controller and the mux:

```
          CLK RST_N EN SEL0 SEL1 PHASE RDY (top edge)
     ┌────────┬──────────┬────────────┬─────────────────────┐
     │ clamp3 │ ls x6    │ controller │                     │
PAD3 ┤        │          └────────────┘     ┌──────┐        │
     │        │                             │ bias ├────────┤ IBIAS
     ├────────┤     VIN, feedback and PD lines between AVSS shields
PAD2 ┤ clamp2 ├──┬─────┬─────────────────────────────────────┤
     │        │  │ mux │ amplifier                           ├ OUT
     ├────────┤  └─────┘                                     │
PAD1 ┤ clamp1 │                                              │
     ├────────┤                                              │
PAD0 ┤ clamp0 │                                              │
     └────────┴──────────────────────────────────────────────┘
        AVSS, AVDD and DVDD on TopMetal2 straps across the macro
```

## Results

The figures below come from the CI run of 2026-12-26: `.ci/run` on a clean clone of commit 9ff953e with an empty HOME and a copy of shared/ beside it (signoff 1.6c). It passed 382 tests (one more is a listed miss, below) and printed SIGNOFF PASS for signoff/akeno_macro.toml, akeno_clamp.toml, akeno_mux.toml, akeno_amp.toml, akeno_bias.toml and akeno_ls.toml, and SIGNOFF FAIL for akeno.toml, where every row was met but psrr_10k_phase_high, which gave no value at ss_cold because the psrr bench lost its operating point there with PHASE high (signoff/pending, doc/failures.rst, failure 33). Each figure is the worst over the corners tt, ss_cold, ss_hot and ff_hot unless a row names fewer. The noise bench runs at 0.7, 1.0 and 1.7 V inputs and the stability bench at 0.7 and 1.7 V, and each reports its worst value. The CI run of 2026-12-27, `.ci/run` on a clean clone of commit 7e0fdfd in the same way, passed 418 tests (and the same listed miss), printed SIGNOFF OPEN for akeno.toml, with psrr_10k_phase_high again without a value at ss_cold and standing in signoff/pending, and SIGNOFF PASS for the other six configurations, and gave the same figures for every row below, with the rows rdy_earliest_arc_slow and _fast added. doc/datasheet.rst holds every row of that run, generated from its values, with the noise budget by device at every corner and the plots.

signoff/akeno.toml simulates the extractions of the five drawn leaves (capacitance only), with the kit's standard cells as schematics and the wiring between the blocks as the capacitance that the macro's extraction gives it. That view is called "five leaves extracted" below. signoff/akeno_macro.toml simulates the extraction of the whole macro, controller included, at tt. The configurations of kind analog judge one row on each drawn block alone, with the rest of its bench as schematic. The model rows come from the Verilog-A model, fitted at each corner to the core with the five leaves extracted.

| Row | Limit | Worst | At | View | Status |
|---|---|---|---|---|---|
| noise, input-referred at 10 kHz | at most 25 nV/rtHz | 14.4 nV/rtHz | ss_hot | five leaves extracted | met |
| noise (akeno_mux.toml) | at most 25 nV/rtHz | 14.4 nV/rtHz | ss_hot | mux extracted | met |
| noise_pair_channel, share | at least 60 % | 72.5 % | ss_cold | five leaves extracted | met |
| noise_pair_flicker, share | at most 25 % | 11.3 % | ss_cold | five leaves extracted | met |
| noise_mirror, share | at most 10 % | 9.44 % | ff_hot | five leaves extracted | met |
| psrr_10k | at least 45 dB | 72.2 dB | ss_hot | five leaves extracted | met |
| psrr_1m (stretch) | at least 20 dB | 33.8 dB | ss_cold | five leaves extracted | met |
| settle, 0.7 V to 1.7 V pad into 4 pF | at most 1000 ns | 662 ns | ss_hot | five leaves extracted | met |
| phase_margin, 4 pF | at least 55 deg | 67.7 deg | ff_hot | five leaves extracted | met |
| phase_margin (akeno_amp.toml) | at least 55 deg | 67.6 deg | ff_hot | amplifier extracted | met |
| powerdown_current, 85 C | at most 0.5 uA | 0.215 uA | ff_hot | five leaves extracted | met |
| wake, EN to 1 mV of a 1.0 V input | at most 5 us | 0.808 us | ss_hot | five leaves extracted | met |
| active_current | at most 320 uA | 248 uA | tt | five leaves extracted | met |
| offset, 3 sigma of 30 samples (stretch) | within 6 mV | -0.309 mV in the 30 samples of that run, less than the 0.44 mV at 3 sigma that the kit's mismatch coefficient gives for the input pair alone | tt | five leaves extracted | met |
| function_tt, four-channel scan | at most 1 mV | 0.0587 mV | tt | five leaves extracted | met |
| function, four-channel scan | at most 1 mV | 0.202 mV | ss_hot | five leaves extracted | met |
| model_noise, model against transistors at 10 kHz | within 1.5 dB | 0.016 dB | ss_hot | model | met |
| model_scan, 200 us scan with 1 MHz ripple (stretch) | none | 0.27 mV at tt, 0.45 mV at worst | | model | printed |
| logic_bench and logic_reset (Icarus) | 0 | 0 |  | RTL | met |
| logic_slack_slow, 1.08 V and 125 C, 5 % derate | at least 0 ns | 0.271 ns |  | OpenROAD flow | met |
| logic_slack_fast, 1.32 V and -40 C, 5 % derate | at least 0 ns | 0.114 ns |  | OpenROAD flow | met |
| logic_route, routing violations | 0 | 0 |  | OpenROAD flow | met |

The project's own rows, same run. The first four judge a drawn cell alone in its own configuration; the rest are in signoff/akeno.toml.

| Row | Limit | Worst | At | View | Status |
|---|---|---|---|---|---|
| settle_by_rdy_macro (akeno_macro.toml), switch after a wake from reset, supply network, OUT against the die's AVSS | at most 950 ns | 555 ns | tt | macro extracted, controller included | met |
| integration_route (akeno_macro.toml), routing violations of the integration design | at most 0 | 0 | both flow corners | macro's LEF, Liberty and GDS in the stock flow | met |
| integration_unconnected_pins, macro pins with no shape of their net, supplies included | at most 0 | 0 | | macro's LEF, Liberty and GDS in the stock flow | met |
| integration_setup_slow, _fast, worst setup slack | at least 0 ns | 39.04, 39.60 ns | slow, fast | macro's LEF, Liberty and GDS in the stock flow | met |
| integration_hold_slow, _fast, worst hold slack | at least 0 ns | 0.287, 0.121 ns | slow, fast | macro's LEF, Liberty and GDS in the stock flow | met |
| rdy_earliest_arc_slow, _fast, lead of RDY's earliest arc in the Liberty over the routed controller's shortest path, CLK, SEL0, SEL1 and PHASE, 0.5 to 300 fF | at most 0 ns | 0.00000, 0.00000 ns (CI run of 7e0fdfd; 0.710 and 0.290 ns on the views of 0f7d5fd) | slow, fast | macro's Liberty and routed controller in OpenSTA | met |
| clamp_leak (akeno_clamp.toml), AVDD current into one pad at 0.7 V and 1.7 V, the larger | at most 20 nA | 1.43 nA | ff_hot | clamp extracted | met |
| bias_start (akeno_bias.toml), amplifier current within 1 % after PD falls | at most 1 us | 0.569 us | ss_cold | bias extracted | met |
| ls_delay (akeno_ls.toml), A to Y or YB | at most 10 ns | 3.81 ns | ss_hot | level shifter extracted | met |
| offset_systematic, no mismatch | within 0.3 mV | -0.158 mV | ss_hot | five leaves extracted | met |
| m1_saturation, 0.7 and 1.7 V | at least 0.05 V | 0.169 V | ss_hot | five leaves extracted | met |
| m5_saturation | at least 0.05 V | 0.237 V | ss_cold | five leaves extracted | met |
| m6_saturation | at least 0.05 V | 0.213 V | ss_hot | five leaves extracted | met |
| m2_intrinsic_gain, gm/gds | at least 500 | 1435 | ss_hot | five leaves extracted | met |
| m1_headroom, M1 source-drain voltage | at least 0.25 V | 0.297 V | ss_hot | five leaves extracted | met |
| settle_by_rdy | at most 950 ns | 662 ns | ss_hot | five leaves extracted | met |
| settle_by_rdy_10k, every pad through 10 kohm | at most 950 ns | 651 ns | ss_hot | five leaves extracted | met |
| rdy_after_settling_switch, _10k, _wake, _scan | at most 1 mV | 0.147, 0.136, 0.158, 0.202 mV | ss_hot | five leaves extracted | met |
| overload, pads at -1 V and AVDD + 1 V | at most 1 mV | 0.158 mV | ss_hot | five leaves extracted | met |
| powerup_switches, powerup_pd, clock held | 0 | 0 | all | five leaves extracted | met |
| powerup_switches_clocked, powerup_pd_clocked | 0 | 0 | tt | five leaves extracted | met |
| psrr_avss_10k | at least 45 dB | 57.4 dB | ss_hot | five leaves extracted | met |
| psrr_10k_rs10k, pad 0 through 10 kohm | at least 45 dB | 54.6 dB | ss_hot | five leaves extracted | met |
| psrr_avss_1m (stretch) | at least 20 dB | 15.3 dB | ss_hot | five leaves extracted | missed (stretch, gates nothing) |
| offset_chopped, mean of both phases less its value without mismatch, 3 sigma of 30 samples | within 50 uV | 22.1 uV | tt | five leaves extracted | met |
| chop_residual, two PHASE toggles 950 ns apart against the two-phase operating point | within 20 uV | -0.043 uV | tt | five leaves extracted | met |
| chop_residual_mismatch, the same with two fixed-seed mismatch draws | within 20 uV | 0.0323 uV | tt | five leaves extracted | met |
| lf_noise_chopped, 0.1 to 10 Hz at 1.0 V, chopped at 5 kHz and averaged over many pairs (estimate from .noise) | at most 0.2 uV | 0.126 uV | ss_hot | five leaves extracted | met |
| noise_phase_high, PHASE high | at most 25 nV/rtHz | 14.4 nV/rtHz | ss_hot | five leaves extracted | met |
| noise_pair_channel_phase_high, _pair_flicker_, _mirror_, PHASE high | at least 60 %, at most 25 %, at most 10 % | 72.4, 11.3, 9.44 % | ss_cold, ss_cold, ff_hot | five leaves extracted | met |
| phase_margin_phase_high, psrr_10k_phase_high, PHASE high | at least 55 deg, 45 dB | 67.7 deg, 72.1 dB | ff_hot, ss_hot | five leaves extracted | met, but psrr_10k_phase_high not measured at ss_cold (signoff/pending) |
| op rows with PHASE high: m1_saturation, m5_saturation, m6_saturation, m2_intrinsic_gain, m1_headroom, each with _phase_high | as the rows with PHASE low | 0.169 V, 0.237 V, 0.213 V, 941, 0.297 V | ss_hot (M5 at ss_cold) | five leaves extracted | met |
| ls_delay, A to Y or YB into a mux channel | at most 10 ns | 3.81 ns | ss_hot | level shifter and mux extracted | met |
| ls_delay_sf_cold (sf, -40 C, 3.6 V, DVDD 1.08 V) | at most 10 ns | 2.15 ns | own corner | level shifter and mux extracted | met |
| ls_delay_ss_cold_high (ss, -40 C, 3.6 V, wcs) | at most 10 ns | 2.75 ns | own corner | level shifter and mux extracted | met |
| ls_delay_mismatch, 12 samples at sf, -40 C, 3.6 V | at most 10 ns | 2.2 ns | own corner | level shifter and mux extracted | met |
| m1_saturation_sf_hot (sf, 85 C, 3.0 V, wcs) | at least 0.05 V | 0.118 V | own corner | five leaves extracted | met |
| m1_saturation_fs_cold (fs, -40 C, 3.6 V) | at least 0.05 V | 0.749 V | own corner | five leaves extracted | met |
| noise_mirror_ss_cold_bcs (ss, -40 C, 3.0 V, bcs) | at most 10 % | 9.65 % | own corner | five leaves extracted | met |
| noise_mirror_ss_hot_bcs (ss, 85 C, 3.0 V, bcs) | at most 10 % | 9.61 % | own corner | five leaves extracted | met |
| noise_mirror_ff_hot_low (ff, 85 C, 3.0 V, bcs) | at most 10 % | 9.52 % | own corner | five leaves extracted | met |
| phase_margin_ss_cold_bcs (ss, -40 C, 3.0 V, bcs) | at least 55 deg | 57.7 deg | own corner | five leaves extracted | met |
| model_extracted, pair fingers in the fitted netlist | at least 90 | 96 | all | model bench | met |
| model_noise_own, model at 10 kHz | at most 25 nV/rtHz | 13.8 nV/rtHz | ss_hot | model | met |
| model_settle_own, model switch into 1 mV | at most 1000 ns | 567 ns | ss_hot | model | met |
| model_psrr_10k_agreement, _1m_agreement | within 2 dB | 0.62, -1.31 dB | ff_hot, ss_hot | model | met |
| model_settle_agreement, rising switch, fitted on the falling one and a small one | within 15 % | -14.3 % | ss_hot | model | met |

The macro's bench also printed, at tt on the extracted macro: wake from EN into 1 mV of the 0.7 V pad in 0.83 us, at most 0.62 mV of error from RDY to the end of the record and 0.18 mV at the clock edges while RDY is high, 2.82 mA peak and 16.0 uA mean of DVDD current into the macro, and 15.0 mV peak to peak on the die's AVSS. Before RDY the die's ground rings by about 1 mV after the clock edges at which the controller's counters toggle, and the switch settles within 1 mV of the record's end 555 ns after the select edge.

One row misses: the stretch row psrr_avss_1m prints 15.3 dB against 20 dB at ss_hot (15.3 to 19.4 dB over the corners, so it misses at every corner since Cc grew to 50 um, doc/failures.rst, failure 32). It gates nothing and stands in signoff/pending. With a 10 kohm source the rejection from AVDD keeps 45 dB at 10 kHz up to 31.0 kohm. Power-down runs with the controller as its co-simulated gate netlist, with the phase shifter's input held high as the worst case (the controller holds it low while EN is low), power-up with the routed controller on schematic transistors, and the macro's bench runs wake and the switch on the controller's extracted transistors. The model's rising switch settles within 6.9 % of the transistors' at every corner (row model_settle_agreement), inside the 15 % allowed.

The macro is 317.1 by 262.24 um, 83,156 um2 against a budget of 0.1 mm2, and doc/plots/akeno.png shows it. Areas of the drawn leaves (reported, not binding), from the same run: akeno_amp 32,784 um2 (204 by 161 um, with the chopper and its drivers), akeno_bias 2,821 um2 (79 by 36 um), akeno_clamp 2,794 um2 (47 by 59 um), akeno_mux 2,625 um2 (35 by 75 um) and akeno_ls 854 um2 (63 by 14 um). The controller's block is 62.4 by 52.92 um. The layout scripts printed centroid offsets of 0.000 um for M1/M2, M3/M4, xmb1/xmb2 and the chopper's eight matched switch pairs (each reflected about the pair's axis), and the clamp script a narrowest cut of 11.0 um with 319 vias from PAD to each rail. The project's own rule script (layout/rules.py) found no LU.b or wide-metal spacing violation on the five leaves or the macro.

The macro's views are built by `make` into build/views: the LEF from the GDS (tools/lef.py), the Liberty at the slow and fast corners from the flow's abstract step on the routed controller, with an earliest arc beside each of RDY's arcs from the controller's shortest paths, and the blackbox and RTL Verilog (tools/views.py). The lef check passed on the macro in the same run, and the integration design (flow/integration) took the macro from its LEF, Liberty, blackbox and GDS through the stock flow to its final GDS with the rows above met (doc/datasheet.rst, sections Views and Integration).

Seven planted faults were caught in the same run: lef_topmetal1_dropped (tools/lef.py writing no TopMetal1 obstruction) by signoff's lef check on the macro (31 pieces of metal under no pin or obstruction), bias_reference_wide (the bias reference ten times as wide, rebuilt into the bias GDS) by the noise row (28.99 to 44.68 nV/rtHz), the same patch as bias_reference_wide_model by the refitted model's own noise row (27.97 to 43.33 nV/rtHz), mirror_chopper_fixed (the mirror chopper wired so that the mirror is never exchanged, rebuilt into the amplifier's GDS) by offset_chopped (-113.8 to 106.3 uV at 3 sigma against 50 uV), miller_cap_typo (the Miller capacitor typed 5.0 um square) by phase_margin on the extracted amplifier (-23.2 deg), pair_finger_crossed (a pair piece wired to the other gate net in the layout script) by LVS, and break_step_skipped (the controller's break-before-make cycle left out) by the logic bench (60 failures). `make model-records` runs the model's long records into doc/model_records.rst, which was not run again on this landing.

signoff/pending lists two suspected faults of the tools, each with the project's own check that stands in, the stretch miss above, one crossing case (M1's headroom at sf, 85 C with wcs passives, 0.247 V against the 0.25 V of the locked corners, with M1 still saturated; doc/crossings.rst comes from the leaves of the CI run of f516859 and was not run again on the chopper), CI's CPU time over its budget, the two modes, which are not built yet, and one listed test miss (sizing_rz: tests/test_sizes.py expects the 180 um Rz that the sizing tool now gives for the 50 um Cc, while the amplifier keeps the simulated 200 um).

### CPU time by bench

The CI run of 7e0fdfd printed 74.7 minutes of wall time and 254.6 CPU-minutes, with the same benches in signoff/akeno.toml and the rdy_arcs bench (under 0.2 CPU-minutes) added; its sign-off of akeno.toml took 49.2 minutes for the rows and 19.6 for the faults, and the cause of the slower run was not found. The table below is that of the run of 9ff953e. .ci/run printed 52.7 minutes of wall time and 168.2 CPU-minutes in the run above, over the 100 CPU-minutes and 30 minutes of wall time that CI is budgeted on 8 cores; signoff/pending lists the miss (ci_cpu_time). The CI run of 9c3846b, before the chop mode, printed 34.7 minutes and 107.2 CPU-minutes. The chop mode added the PHASE-high runs of the noise, psrr, stability and op benches, two more operating points in each of the offset bench's 34 runs, chop_residual, and the fault mirror_chopper_fixed, which runs the 30 offset samples again. Runs slow each other here: the switch bench took 63 s of CPU at tt alone, 75 s with four runs at once and 91 s with nine (doc/failures.rst, failure 23).

ngspice reports no CPU time, so the table gives the wall time of every run, taken from the file times of its folder (from the netlist written at its start to its last file), and for the macro's LVS, extraction and LEF check the seconds that signoff's log gives (its DRC overlaps its bench in the log and took 30 s in a run of its own). They add up to 206.2 minutes, more than the 168.2 CPU-minutes printed for everything, because a run's folder also counts the time it waits beside the others.

| Bench | Runs | Wall-minutes |
|---|---|---|
| macro_switch (whole macro extracted, controller on transistors, 0.1 ns steps, tt) | 1 | 20.5 |
| powerup (clock held, 1 ns steps, routed controller on transistors) | 4 | 13.5 |
| model (transistor records in both phases, fit, agreement and 200 us scan) | 4 | 20.8 |
| fault bias_reference_wide_model (the model bench again under the fault) | 4 | 21.6 |
| offset (both phases and the point without mismatch in each run) | 34 | 15.0 |
| fault mirror_chopper_fixed (offset_chopped, 30 samples, under the fault) | 30 | 19.0 |
| psrr, noise, powerdown, stability, overload, op, supply, with the PHASE-high runs | 41 | 34.8 |
| scan | 4 | 12.1 |
| switch_10k, switch | 8 | 8.5 |
| chop_residual (two PHASE toggles at reltol 1e-6, every corner and two mismatch draws) | 6 | 6.2 |
| powerup_clocked (1 ns steps, tt) | 1 | 6.2 |
| wake_select, wake | 8 | 6.6 |
| ls_mismatch | 1 | 3.2 |
| noise_crossings, stability_crossings, op_crossings, ls_crossings, ls_delay | 8 | 5.8 |
| fault bias_reference_wide (noise), break_step_skipped, ctrl_sim, ctrl_flow | 7 | 5.0 |
| integration (the macro placed from its views through the stock flow, timed at the slow and fast corners) | 1 | 1.3 |
| rows and faults of the five drawn leaves' own configurations | 21 | 4.5 |
| the macro's LVS, extraction and LEF check, and the fault lef_topmetal1_dropped (signoff's seconds) | 4 | 1.6 |
| total of the runs (the rows are rounded) | | 206.2 |

## Ports

| Port | Direction | Domain | Pin | Description |
|---|---|---|---|---|
| PAD0..PAD3 | in | analog | Metal3, left edge, PAD0 lowest | Sensor inputs, 0.7 to 1.7 V |
| OUT | out | analog | Metal3, right edge | Buffer output, 4 pF load; pulled to AVSS in power-down |
| IBIAS | in | analog | Metal3, right edge | 10 uA bias current into the pin; shorted to AVSS in power-down |
| CLK | in | DVDD | Metal3, top edge | Converter clock, 20 MHz |
| RST_N | in | DVDD | Metal3, top edge | Asynchronous reset, active low |
| EN | in | DVDD | Metal3, top edge | Enable. Low powers the macro down at once, with or without CLK; the release is synchronised |
| SEL0, SEL1 | in | DVDD | Metal3, top edge | Channel select, synchronous to CLK |
| PHASE | in | DVDD | Metal3, top edge | Chopper phase, synchronous to CLK and taken like SEL. A converter alternates it between conversions and averages the results of both phases (see below) |
| RDY | out | DVDD | Metal3, top edge | Output valid. Low while SEL or PHASE differs from the channel and phase being served, so a converter that changes either at one edge never reads RDY of the old setting at the next |
| AVDD | supply | | TopMetal2 strap across the macro | 3.0 to 3.6 V |
| AVSS | supply | | two TopMetal2 straps across the macro | Ground of the whole macro. Every substrate tie joins the one p-substrate, so the controller and the level shifters' inverters sit on AVSS, and the chip's digital ground (DVSS) joins it there |
| DVDD | supply | | TopMetal2 strap over the controller | 1.08 to 1.32 V |

RDY rises 19 clock cycles (0.95 us at 20 MHz) after the edge that takes a new select or phase, and 42 cycles (2.1 us) after EN rises. A select or phase change during wake-up restarts the settle count and leaves the wake count running.

PHASE chops the buffer's input pair and mirror. Switches at the pair's gates, at its drains and in the mirror legs exchange both devices of each with PHASE, so their mismatch offset and flicker noise change sign at the first stage's output while the signal does not. A converter alternates PHASE between conversions and averages results taken in both phases. In the run below that took the offset at 3 sigma from 0.31 mV with PHASE low (in the 30 samples of that run, less than the 0.44 mV at 3 sigma that the kit's mismatch coefficient gives for the input pair alone) to 22 uV for the mean of both phases about its value without mismatch (offset_chopped) and the noise from 0.1 to 10 Hz from 1.72 to 0.126 uV rms at worst (ss_hot) (lf_noise_chopped, an estimate from .noise for 100 us conversions averaged over many pairs). Chopping leaves the systematic offset (offset_systematic), the gain error and the mismatch of the bias, the tail and the second stage to the converter's zero calibration, and a result formed from a single pair keeps about K ln 2 of the 1/f noise (0.53 to 0.66 uV rms here), so flicker falls only when many pairs are averaged. The datasheet's section Chop mode gives the method.

## Use

The project needs the tools of this machine's image: ngspice 45 with the kit's OSDI models and its d_cosim code model, OpenVAF, Yosys with read_slang, Icarus Verilog, OpenROAD and OpenSTA (`sta`) with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout and its Python module, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. gdstk, SciPy and Matplotlib come from PyPI through requirements.txt. It also needs `signoff`, the sign-off command, which runs DRC, LVS and extraction on the drawn blocks and every bench at every corner of the locked limits, and gives the verdict. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, builds the gm/ID tables, the amplifier sizes, the controller's gate netlist and its Icarus image, the controller's routed GDS and netlist from its flow, the compiled model, the GDS of the five drawn blocks and of the macro with their pictures, the macro's LEF, Liberty at the slow and fast corners and Verilog in build/views, runs `signoff run` on signoff/akeno_macro.toml, akeno.toml, akeno_clamp.toml, akeno_mux.toml, akeno_amp.toml, akeno_bias.toml and akeno_ls.toml side by side, prints their reports and signoff/pending, and writes the datasheet's tables and plots from the run |
| `make check` | Builds the same views, measures LU.b and the wide-metal spacing on every GDS (layout/rules.py) and runs the tests (pytest) |

`.ci/run` runs `make check`, the sign-off and `make datasheet`, and prints its wall time and the CPU time of everything it ran. In the switch, wake and scan benches the controller runs as its Yosys gate netlist in Icarus through d_cosim, so every analog block stays on transistors at 1 ns steps. The power-up benches keep the routed controller on transistors, and the macro's bench runs the whole macro from its extraction, controller included, at 0.1 ns steps (doc/failures.rst, failure 6). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges on the extracted leaves of the last sign-off run of signoff/akeno.toml, outside CI, and writes doc/crossings.rst. `make model-records` runs the model's transfer and noise from 1 Hz on the model cards of the last sign-off run and writes doc/model_records.rst, `make flow` runs the controller's flow alone, and `make wire-loads` prints the macro's wiring between the blocks from its extraction, for the wire loads of cells/akeno_core.spice and cells/akeno.spice. One bench at one corner runs with `signoff sim signoff/akeno.toml BENCH --corner CORNER`, or outside sign-off with `python3 tools/spice.py benches/BENCH.sp --corner CORNER`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One block a file: akeno_clamp, akeno_mux, akeno_amp, akeno_bias, akeno_ls, and akeno_core and akeno above them |
| layout | gdstk scripts of the five leaves on the kit's PCells with their shared steps (pcells.py), the macro's script (akeno.py), the rule script for LU.b and wide-metal spacing, and the picture script |
| rtl | The controller, akeno_ctrl.sv |
| model | The Verilog-A model of the core, akeno.va |
| flow | Yosys synthesis of the controller to sg13g2 cells for the co-simulated benches, the controller's OpenROAD flow (flow/run.py) with its configuration, SDC, power script, pin placement and the pin labels of its final GDS, the second timing model for RDY's clock arc (abstract_clocked.tcl), the OpenSTA script of RDY's earliest and latest paths (rdy_paths.tcl) with the bench that holds the Liberty's earliest arcs to them (rdy_arcs.py), and the integration design in flow/integration with its runner (flow/integrate.py) |
| benches | ngspice decks of the sign-off rows, the controller's Icarus bench and its d_cosim wrapper, the RTL testbench of the macro's Verilog view (akeno_tb.sv), block-level decks in benches/block, and the model bench's decks in benches/model |
| tools | gm/ID sweeps, amplifier sizing, the gate netlist writer, the macro's pin table (ports.py), its LEF writer (lef.py), its Liberty and Verilog writer (views.py) with the runner of RDY's paths in OpenSTA (rdy_paths.py), the macro's schematic without wire loads and its wiring from the extraction, noise split, settling, scan and macro-bench measurements, the bench runner that finds devices by their nets and runs own corners, the crossings script, the model's fit and bench, and the datasheet's tables and plots |
| tests | pytest known-answer tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff | The configurations, the locked limits, the project's own limits of the clamp, bias, level shifter and macro, and the pending list |
| doc | Datasheet (datasheet.rst with its generated tables), design review, design failures, corner crossings, and the plots and layout pictures in doc/plots |

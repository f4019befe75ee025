Design review
=============

The plan of the converter was reviewed before design work, and the cases below were worked through it by hand. Each row gives the failing case, its severity, the fix taken into the design (or the reason for none) and the test or run that covers it. Rows 9 to 11 come from a second reading of the plan and were checked against the design as it now stands. Rows 12 to 14 come from the review of the amendment after the first cut, which swapped the input mirror and set a 50 ns dead-time target. Rows 15 to 27 come from the review of the built converter, which read the netlists, the layout script and its GDS, the model, the counter and every bench, and probed one cycle on the extracted core. Rows 28 and 29 come from the review of the plan's amendment after the specification was met. Rows 33 to 36 come from a review of the converter after the review repairs, which probed where the extracted core's dead time comes from. Row 37 comes from the datasheet read against the README's table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 100 MOhm shunt beside the input source takes 3 nA of 20 nA at a 0.3 V pin, and the bench then fails the residual and low-end rows instead of the converter.
     - high
     - Inputs come from 1 TOhm, 1 pF Norton sources. Every figure uses the current measured through a 0 V source at the pin.
     - transfer and leakage at every corner. The known-answer test with a planted 3 nA shunt (tests/test_post.py).
   * - 2
     - An unweighted fit of the half period against 1/I lets the 20 nA point set the line, so 40 pA of leakage reads 1.3% at 2 uA.
     - high
     - The fit minimises relative error and reports the residual as a share of reading. One fit module serves every bench.
     - Known-answer tests of the fit (tests/test_fit.py): an exact line, and 40 pA of leakage reading 0.12%.
   * - 3
     - A cascode bias fixed from the reference puts the input cascode in triode at 20 nA and 125 C, and the ratio moves 3 to 5% at the low end.
     - high
     - input_mirror is a self-cascode whose upper device is about 20 times stronger than the lower one, so the cascode tracks the input current and temperature.
     - Block bench input_mirror at tt, ss_cold, ff_hot and ff 125 C. low_end_hot at every corner.
   * - 4
     - With no load current fout stops, so a counter synchronised to fout loads no code, and fout-domain registers without a reset stay unknown through por.
     - high
     - por clears every register of rtl/counter.sv asynchronously, in the fout domain too. The code returns to the 1 MHz domain by a toggle handshake, and a window end whose request is still unacknowledged gives a zero frame.
     - Row counter_bench, with fout stopped across two window ends and restarted at 200 nA, 2 uA and 10 uA, and across three at 20 nA. Row counter_reset, with fout held low through reset. Both met at tt on a stand-in model of the converter (design notes, Counter).
   * - 5
     - Guarding the reset switch was credited with two decades, but at 125 C a 6 mV offset leaves 16% of the unguarded leakage.
     - medium
     - The inner gate is sized for the unguarded leakage at ff and 125 C, and the leakage budget is held at a 3 sigma offset.
     - Block bench front_switch at ff 125 C with 6 mV across the inner gate. Row low_end_hot_mismatch, the leakage bench at tt and 125 C over 30 mismatch samples in CI, with the OTA's offset across the guarded switch.
   * - 6
     - tm arrives asynchronously, so a tm edge near the falling edge of pulse leaves a runt on fout.
     - medium
     - tm is retimed on the falling edge of pulse by a flip-flop like the divider's, cleared by por.
     - mode_change at every corner and at ff, -40 C and 1.98 V, with tm stepped at ten phases. Rows test_mode_runt and test_mode_runt_fast_cold (at least 5 ns).
   * - 7
     - The drift budget left out the comparator's delay change between 200 nA and 2 uA and the OTA's finite gain.
     - medium
     - The comparator's delay change from 0.1 to 1 V/us is held under 10 ns, and the OTA's A0 over 70 dB at 125 C.
     - drift at its twelve points. Block benches timing_comparator and front_ota.
   * - 8
     - Counting fout edges at 200 nA needs 3.35 ms of transient for 0.3%.
     - medium
     - Frequency is the mean of interpolated rising-edge intervals over whole periods after settling.
     - function at every corner. Known-answer tests of the edge timing (tests/test_edges.py).
   * - 9
     - The counter loses or merges counts when fout stops inside a window and an even number of window ends pass unseen.
     - high
     - Each window-end request is held until the fout domain acknowledges it, and the late code goes out as a frame of its own.
     - Row counter_bench, with its idle cases. The planted fault tests/faults/unheld_request.patch, a request toggled at every window end, fails it.
   * - 10
     - The mirror's threshold mismatch in weak inversion gives a ratio error that varies as 1/T, which the drift budget and the drift bench leave out.
     - high
     - The two lower, ratio-setting devices of the input mirror are exchanged between the self-cascode midpoints on the divider's state, so each fout period averages their mismatch and only its square remains. In CI on commit 5f4ccbd, on the extracted core, the gain drift of 10 mismatch samples from 27 C and 1.8 V to -40 C and 125 C at 1.62 V ran from 0.12 to 0.29%, against 0.41 to 0.74% for the first cut at -40 C alone. The mirror's ratio error over a period is 0.156% and -0.158% at 3 sigma over 30 samples at tt, and -0.227% at 2 uA when the samples are drawn at ss_cold, which stays pending with the mirror's other crossing misses.
     - Block bench input_mirror over 30 seeds (rows mirror_swapped_error_low and _high). Row gain_drift_mismatch over 10 samples in CI, and ``make drift-mismatch`` over 30 samples at every drift point, recorded in the design notes.
   * - 11
     - A comparator that releases after the shortest one-shot width lets a re-firing one-shot fire twice per ramp, which doubles the count.
     - high
     - The one-shot no longer re-fires. Its pulse ends only when its timer has expired and trip is low, so each trip gives one pulse and the loop still cannot stick.
     - Row one_pulse_per_trip (timing_chain at every corner, a trip held high for 50 ns). function and transfer at every corner.
   * - 12
     - The first cut's dead time was 52.1 ns at tt and 125 C, and mismatch spread it to about 58 ns at 3 sigma, which left too little of the 60 ns limit for the drawn core's wiring.
     - high
     - The OTA's Gm is raised from 0.11 to 0.35 mS, the reset settles inside the pulse, and the comparator takes 9 to 11 ns drawn where it took 14 ns. The schematic gave 26 to 30 ns at every corner before drawing, and the extracted core gives 30.8 to 38.4 ns. Under mismatch t_d at tt and 125 C runs from 35.9 to 38.4 ns over 10 samples.
     - deadtime at every corner at -40 and 125 C, on the schematic before drawing and on the extracted core after, recorded in the design notes. Row dead_time_mismatch (10 samples at tt and 125 C).
   * - 13
     - Exchanging whole mirror halves moves each upper drain between the input node and sum, and the 140 fF carries 16 to 17 fC into the gate node at every exchange.
     - high
     - Only the lower devices are exchanged, between midpoints a few millivolts apart, by non-overlapping phases made in the mirror. The upper drains stay on in and out.
     - Block bench input_mirror (exchange charge under 1 fC at -40 and 125 C, swapped ratio error under 0.2% at 3 sigma over 30 seeds). transfer, deadtime and gain_drift_mismatch.
   * - 14
     - The off exchange switches leak from sum into the input node at 125 C and the mirror copies that share, so an idle input could keep the converter running.
     - medium
     - The off switches see only the millivolts between the midpoints. With no input the input node falls to 1.8 mV, yet 3.9 nA still leaves sum at tt and 125 C, 1.7 nA of it at the drain of the mirror's output upper device, so the idle output runs near 1.9 kHz, and 1.7 kHz from 3.4 nA in the final core (bench idle). It does not add to a real input, since low_end_hot is met.
     - Rows low_end_hot and low_end_hot_mismatch at 125 C. Bench idle at tt and 125 C, with its rate recorded in the design notes.
   * - 15
     - The OTA's input pair, its sink mirror and the comparator's pair were drawn with no end dummies, so each end finger sat at the edge of its row and well, a systematic offset that no extraction or mismatch sample carries.
     - high
     - Each of the three matched rows has a tied-off dummy finger at either end, in the same well, and one guard ring round the group. The extracted netlists list the dummies with every terminal on tail or vss.
     - DRC, LVS and each block's own configuration. Rows low_end_hot_mismatch and dead_time_mismatch on the redrawn core in CI.
   * - 16
     - In the reset switch sum's tracks ran beside gate_n, 2.02 fF against 0.45 fF from gate_p, so each edge put about 2.8 fC of unbalanced charge on sum.
     - medium
     - sum's tracks run between vss and int_ref in both inner channels. The extracted coupling from gate_n to sum is 0.47 fF, and the injected charge fell from 3.2 to 5.0 fC to 0.7 to 1.9 fC over the three corners.
     - Row switch_injection (front_switch, at most 2 fC) in the reset switch's configuration at the three corners.
   * - 17
     - por reached the one-shot's xpor_n gate through a 68 um metal3 strap, an antenna ratio of 513 against 400 that signoff does not check.
     - high (tape-out)
     - The por inverter is turned over, so por's metal3 strap is 15.5 um long. make layout runs Magic's antenna check on every drawn block (layout/antenna.tcl) and fails on any violation.
     - make layout in CI, no violation on any block. It stands in for signoff, which runs no antenna rules, under the pending row layout_antenna.
   * - 18
     - The layout script derived track order, straps and device lists through the procs channels and transistors, a router in all but name.
     - medium
     - The comparator and the one-shot have explicit track and strap tables like the reset switch's, and the procs are gone. Drivers, tails and bias devices are multi-finger with shared diffusion. The script has 618 lines against 619.
     - DRC, LVS and the own rows of each redrawn block (comparator, oneshot, reset_switch, integrator_ota).
   * - 19
     - The model took leakage as the zero-input intercept of the mirror's output through 5 and 20 nA, 997 pA at ff and 125 C, where about 223 pA acts at 20 nA.
     - high
     - The summing deck holds sum at int_ref plus the OTA's offset and gives the model the mirror's excess at 5, 20 and 200 nA and 2 uA, with the open switch's draw apart from it (row 36). The excess at 20 nA reads 152.8 pA at ff and 125 C.
     - Row model_agreement_hot, the model against the transistors at 20 nA and 125 C at every corner.
   * - 20
     - low_end_model compared the model at 5 nA only with the model's own line, and no run compared the model with the transistors below 200 nA.
     - medium
     - The model bench runs the extracted core at 20 nA and 5 nA (benches/model/low.sp) beside the model.
     - Rows low_end_transistors (the transistors at 5 nA against their line at 85 C, stretch) and low_end_model_agreement (the model against them there, stretch).
   * - 21
     - The model carried typed-in tt values for every parameter, so an instance without a card ran silently, with vpin, hysteresis and the comparator delay far from the block runs.
     - medium
     - The model has no defaults and stops when a parameter is missing. vpin, rpin, hysteresis and the comparator's delay at 0.1 and 1 V/us come from block runs, and the delay follows a power law of the slope between them.
     - Known-answer tests in tests/test_model.py that an empty card and a card without one parameter fail. Rows model_agreement and model_agreement_hot at every corner, and counter_model_step.
   * - 22
     - The test-mode runt row stepped tm around the fall of pulse, while the retiming flip-flop samples tm on the fall of the delayed pulse, 12 to 24 ns later.
     - high
     - The retime deck measures the fall of the mux's delayed clock and steps tm across plus and minus 2 ns of it in 0.2 ns steps, rising and falling, beside the ten earlier steps, now the mode_change deck. Its post step fails unless the steps reach 1.9 ns on both sides.
     - Row test_mode_retime_runt at every corner in both directions, and row test_mode_runt for the ten steps.
   * - 23
     - The test-mode bench fed iin and itest the same 2 uA, so a select of inverted polarity, or with both inputs on, passed.
     - medium
     - itest carries 1 uA and iin 2 uA, and the test-mode reset period is taken over the normal one, 1.93 to 1.94 when right, 0.52 with the wrong input and 1 with both.
     - Row test_mode_input (1.8 to 2) at every corner. tests/faults/inverted_select.patch missed it at 0.516 in a copy run outside CI.
   * - 24
     - The timing-chain bench stood an ideal switch, capacitor and source in for the integrator, started from .ic, loaded the fast divider with 10 fF, and por and tm came from ideal sources in every deck.
     - medium
     - timing_chain runs the converter itself from an operating point, trip held by a 120 ns dip of comp_ref, and the fast divider loaded as half is. por and tm come through 1 kOhm with 1 ns edges in every deck.
     - Rows one_pulse_per_trip and divider_short_pulses at every corner.
   * - 25
     - The residual row ran only at each corner's own temperature, and the OTA's phase margin never at 125 C.
     - medium
     - The locked rows run the residual at -40 and 85 C and the OTA's margin at -40 and 125 C at every corner, and integration_phase_margin follows.
     - Rows residual, ota_phase_margin and integration_phase_margin as locked.
   * - 26
     - A failed operating point fell back to a transient start without an error, and drift printed its two mismatch probes without comparing them.
     - low
     - Every deck's post step and every command bench fail on a log line of the fallback, and drift fails when its two probes differ.
     - Known-answer tests in tests/test_deck.py, one of them a real ngspice run of a circuit with no operating point.
   * - 27
     - When fout stops inside a window, that window's edges go out in the first code after fout resumes, and are never reported if it does not resume.
     - low
     - Said in the datasheet under Counter, with the zero-input output rate at 27, 85 and 125 C at the three corners.
     - Row counter_bench with its idle cases, and the idle bench for the datasheet's table.
   * - 28
     - A pulse sized from R_on C leaves the reset unsettled. R_on C is about 0.9 ns, and the reset is limited by the OTA and the switch. A one-shot of 11.4 ns left sum 6.7 mV from int_ref at its end at ff, 125 C and 1.62 V.
     - high
     - The pulse's shortest width is the time in which sum settles within 1 mV of int_ref. The reset bench drives the switch with the one-shot's own pulse, so a shorter pulse fails the row. A boost of the OTA during the pulse was tried and not kept (design notes, Dead time toward 30 ns).
     - Rows reset_settling at the three corners at 125 C and reset_settling_fast_low_supply at ff, 125 C and 1.62 V.
   * - 29
     - Speed bought with static current would put one channel at 170 to 190 uA, and the second channel doubles it.
     - high
     - Supply current at 2 uA held under 130 uA per channel. The faster comparator adds 6.9 uA at tt, and the converter draws 114 uA there.
     - Row supply_current at tt, with the 130 uA budget checked against its figure in the README.
   * - 33
     - The ramp's recovery after reset is the OTA's DC transconductance, not the switch. The OTA sources the input current in both phases, so sum sits I/Gm below int_ref in both (6.02 mV at tt and 2 uA, 6.51 mV at ss, 125 C and 1.62 V), every ramp climbs that much further, and the fit reads C/Gm (6.0 to 7.3 ns) as dead time. Gm falls when hot, so C/Gm also carried about 1.5 ns of t_d's change from -40 to 125 C. A tail boosted during the pulse alone moves the reset level against the integration level.
     - high
     - A copy of the input current, gated by the mirror's input, draws from the OTA's first fold node, so the pair no longer steers the output current. Its sizing and the options weighed are in the design notes (Dead time toward 30 ns).
     - Row sum_level_with_current (sum's level while integrating at 20 nA less its level at 2 uA, at most 2 mV) at the three corners at -40 and 125 C. Rows dead_time, dead_time_stretch, dead_time_supply and dead_time_supply_stretch. t_d's change from -40 to 125 C in the README.
   * - 34
     - comparator_delay_change timed both ramps from comp_ref, so a static offset read as about 9 ns per mV, and random offset over 10 samples moved it from -80 to +27 ns. An offset and any delay in 1/slope are gain, which the fit removes. The slow ramp stopped 3 mV past comp_ref, so a part with more offset never tripped, and the 1.5% trim of xm10 was tuned to the figure from comp_ref at tt. 20 nA ramps at 0.01 V/us, which the bench did not run.
     - medium
     - Every delay is timed from the threshold found on a 0.01 V/us triangle, a 0.01 V/us ramp is added, and every ramp runs at least 20 mV past comp_ref. What a + b/slope leaves, weighed against each ramp's half period as the converter's fit weighs each reading, is held to the residual budget's 0.25%. The trim is gone, since over the same 10 samples at tt and 125 C it moved the offset by 0.26 mV against 4.7 mV sigma and the leftover by at most 0.004 ns.
     - Rows comparator_delay_change and comparator_delay_leftover at the three corners at -40 and 125 C, and comparator_delay_leftover_mismatch over 10 samples at tt and 125 C.
   * - 35
     - Each process corner runs one supply, so ff never ran at -40 C and 1.98 V, where the one-shot reads 15.07 ns against its 15 ns floor and the retime gap shrinks toward the 5 ns runt limit. reset_settling ran only at 125 C, the residual never at ss with 1.98 V or ff with 1.62 V, and drift printed no t_d.
     - low
     - Project rows at ff, -40 C and 1.98 V for the one-shot's width, both runt rows and reset settling, and the residual at ss with 1.98 V and at ff with 1.62 V. drift prints t_d at its reference and at each point.
     - Rows oneshot_width_fast_cold, test_mode_runt_fast_cold, test_mode_retime_runt_fast_cold, reset_settling_fast_cold, residual_slow_high_supply, residual_fast_low_supply, and dead_time_supply on drift's t_d at its twelve points.
   * - 36
     - The model's low end was calibrated at 5 and 20 nA and checked only there. A straight line in log current between them gave 463 pA of excess at 10 nA at ff and 125 C, where a power law in the mirror's part gives about 254 pA, 2.1% of 10 nA.
     - low
     - The model takes the open switch's draw as a parameter of its own, constant in current, and follows a power law in the mirror's part of the excess between the block points where both ends have the same sign. The model bench runs the transistors at 10 and 60 nA as well.
     - Rows model_agreement_hot_10n and model_agreement_hot_60n, the model against the transistors at 10 and 60 nA at 125 C at every corner.
   * - 37
     - The datasheet still quoted the core with four schematic blocks, 0.36% from power-on where the drawn whole reads 0.65%.
     - low
     - Figures from the run of 2624b21, or naming their run.
     - The README's table of that run.

Design review
=============

The plan of the converter was reviewed before design work, and the cases below were worked through it by hand. Each row gives the failing case, its severity, the fix taken into the design (or the reason for none) and the test or run that covers it. Rows 9 to 11 come from a second reading of the plan and were checked against the design as it now stands. Rows 12 to 14 come from the review of the amendment after the first cut, which swapped the input mirror and set a 50 ns dead-time target.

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
     - Block bench front_switch at ff 125 C with 6 mV across the inner gate. The 30-seed leakage run at 125 C is not run yet.
   * - 6
     - tm arrives asynchronously, so a tm edge near the falling edge of pulse leaves a runt on fout.
     - medium
     - tm is retimed on the falling edge of pulse by a flip-flop like the divider's, cleared by por.
     - testmode at every corner, with tm stepped at ten phases. Row test_mode_runt (at least 5 ns).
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

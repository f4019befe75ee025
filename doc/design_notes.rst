Design notes
============

Circuit choices
---------------

The converter integrates the mirrored input on a 2 pF MIM capacitor from int_ref (0.4 V) to comp_ref (0.9 V). The comparator then sets a one-shot, whose pulse closes the guarded T-switch across the capacitor and clocks the divide-by-2 flip-flop that drives fout. The choices below differ from a first sizing on paper, and each was made because a simulation showed the reason.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Choice
     - Reason
   * - input_mirror
     - Swapped self-cascode of nfet_01v8_lvt devices. The lower pair (two fingers of W/L = 10.37/9 each) trades places between the two midpoints through four nfet_01v8 switches (W/L = 4/0.15) on non-overlapping phases made inside the block from the divider's state. The upper pair (W/L = 184/4) stays on the input and output sides.
     - One fout period holds a ramp with each lower device on the output side, so the period averages their mismatch and only its square remains: the ratio sigma over a period is 0.031% at 20 nA against 1.2% for either phase. The exchange falls while the reset switch holds sum. The midpoints sit near 0.09 V at 2 uA and follow the current and temperature, so no cascode bias is needed, and W/L = 2.3 keeps the input pin between 0.17 V and 0.55 V.
   * - integrator_ota
     - PMOS-input folded cascode with a pfet_01v8_lvt input pair (W/L = 160/0.5), its body tied to the tail, and no tail cascode. The tail carries 52 uA and each cascode branch 9 uA. An nfet_01v8_lvt copy of the input current (W/L = 14/4.5), gated by the mirror's input, draws from the first fold node.
     - A pfet_01v8 pair needs 1.13 to 1.26 V of source-gate voltage at ss and -40 C, which leaves no headroom for the tail above a 0.4 V input. The OTA sources the input current in reset and in integration alike, so without the copy sum sits I/Gm below int_ref in both, every ramp climbs that much further, and the fit reads C/Gm (about 6 ns at 2 uA) as dead time. With the copy on fold1 the self-biased sinks carry the input current less on both sides, and out sources it with the pair balanced. The copy is 1.3 times the input, since fold2 still rises as the output cascode carries less and the short sinks then draw more (under Dead time toward 30 ns). The drawn pair has eight units of W = 20 um a side in A B B A order in a well of its own, and the sinks and cascodes are split the same way.
   * - reset_switch
     - Two lvt transmission gates in series, the midpoint clamped to int_ref while open, half-size dummies on sum, and a 650 fF MIM capacitor from sum to vss.
     - The capacitor compensates the OTA in reset. Placed on sum rather than on ramp, the shorted node lands near int_ref when the switch closes. It sits in this block because the loop is broken at the OTA's inverting input for the stability bench, and there it stays in the measured loop.
   * - comparator
     - nfet_01v8_lvt pair on a 16 uA tail with diode loads and cross-coupled loads at 0.7 of their width, a second stage that mirrors each load four times, and an inverter after it. 2 uA of positive feedback acts once the output starts to rise.
     - The cross-coupled loads cancel most of the diodes' conductance and raise the first stage's gain about three times, so a 0.1 V/us ramp needs little more overdrive than a 1 V/us ramp. Above a ratio of 1 the stage would latch and move the rising threshold. The second stage draws no current while the output is low, so the faster comparator takes 20 to 26 uA against the first cut's 27 to 30 uA (timing_comparator, tt, ss_cold and ff_hot). The second stage runs at twice the first sizing's current because the drawn second and sense nodes carry about 8 fF of wiring each.
   * - oneshot
     - The pulse is set by trip and ends only when its timer has expired and trip is low. por holds the latch disarmed.
     - A comparator that releases after the shortest timer length can no longer fire a second pulse and double the count, and the loop still cannot stick. Without the por clear, the operating point at -40 C and 1.98 V left the latch half set.
   * - oneshot layout
     - The timing capacitor (pfet_01v8_lvt, W/L = 1.7/1.5) is sized with the 9.6 fF that the drawn timing node adds to it, and signoff/converter.toml simulates the extracted one-shot in every bench.
     - The node's wiring is a third of its capacitance. On the schematic alone the pulse is 12.4 to 12.9 ns, and the extracted one-shot gives 15.9 to 17.8 ns.
   * - output_mux
     - The tm flip-flop is clocked by pulse with its falling edge delayed by 7 to 24 ns.
     - Retimed on the falling edge itself, the select changed about 0.2 ns after pulse fell and left a 0.2 ns runt on fout at ss_cold. Leaving test mode while half is high can add one count at the mode change.

Failures met and their fixes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Where
     - Cause
     - Fix
   * - input_mirror
     - Standard nfet lower devices under an lvt cascode let the input node fall to 0.156 V at ff and 125 C, and the ratio error reached 0.8% at 20 nA.
     - lvt lower devices at W/L = 2.
   * - input_mirror
     - A short standard upper device (W = 200, L = 0.5) had a higher threshold than the long lower device. The middle node sat at 40 to 65 mV and the error reached -1.3% at ss_cold and 2 uA.
     - lvt upper device, 50 times stronger than the lower one.
   * - input_mirror
     - Upper devices at L = 1.5 raised the ratio change across current to 0.33 to 0.40% through drain-induced barrier lowering.
     - L = 2.
   * - input_mirror
     - With the first cut's 450 um2 lower devices, each exchange moved 1.1 fC (tt) to 2.0 fC (ss_cold) out of sum at 2 uA. Their drain capacitance, 0.5 to 0.7 pF near the edge of saturation, was carried across the 0.9 to 1.4 mV drain-induced offset between the midpoints.
     - Lower devices cut to 180 um2, which the exchange allows. The charge is 0.43 fC at tt and 0.77 fC at ss_cold.
   * - input_mirror
     - Upper devices at W/L = 600/4, tried to shrink that offset, left the input-side upper device out of saturation at ff, 125 C and 20 nA, and their junction leakage raised the ratio error there to 2.1%.
     - Upper devices kept at 200/2, later 184/4 for the reason below.
   * - input_mirror
     - Lower devices at W/L = 2 put the input pin at 0.552 V at ss, -40 C and 2 uA.
     - W/L = 2.2, which gives 0.5496 V there and 0.1709 V at ff, 125 C and 20 nA.
   * - input_mirror
     - With minimum-length delay inverters the gap between the phases was 0.06 ns at ff_hot.
     - L = 1 delay inverters, which give 0.2 ns.
   * - input_mirror bench
     - Trapezoidal integration rang on the output current by 0.4% at 2 uA and hid the exchange charge.
     - Gear integration in that bench.
   * - input_select
     - A W = 4 park load parked the unused pin at 0.590 V at ss_cold and 2 uA, too close to 0.6 V.
     - W = 6, which parks it at 0.565 V.
   * - integrator_ota
     - A PMOS mirror load gave an A0 of 46 dB and 13 deg of phase margin, because the sinks were in triode when cold.
     - Self-biased NMOS sink mirror and a retuned cascode-gate diode.
   * - integrator_ota
     - The kit's mult parameter scales only the mismatch of a device, not its current.
     - Every current ratio is set by W.
   * - integrator_ota
     - Sinks large enough for a low offset put their gate pole near 40 to 50 MHz, and the phase margin was 35 to 50 deg with small loads.
     - Load compensation, first on ramp and then on sum (next row).
   * - integrator_ota
     - The first cut's Gm of 0.11 mS left sum 18 mV below int_ref at 2 uA, and the shorted node was still falling 3 mV/ns when pulse ended. t_d was 52.1 ns at tt and 125 C.
     - Wider and shorter lvt pair at twice the tail current. t_d is now 29.3 to 37.4 ns at tt, ss_cold and ff_hot at -40 C and 125 C (deadtime, schematic), and sum is within 1.2 mV of int_ref at the end of a 12 ns pulse (front_reset at tt, ss_cold and ff_hot). The OTA's share, t_d less that of timing_chain at the same corner, is 6.4 ns at tt, 7.5 ns at ss_cold and 5.3 ns at ff_hot, all at 125 C, against 21.9 ns at tt before.
   * - integrator_ota
     - With 4.8 uA in each cascode branch, the cascodes passed only 79% of the pair's signal current past the fold nodes (Gm 0.29 mS), and the integration loop had 59.6 deg of margin at ff_hot.
     - 9 uA branches and W = 20 cascodes, which pass 87%.
   * - integrator_ota
     - A pair of W/L = 300/1 for more Gm lowered both loop margins to 53 to 56 deg at the three corners.
     - W/L = 240/0.6.
   * - integrator_ota layout
     - With a pair of W/L = 240/0.6 and sinks of 10/1, the drawn OTA's unity-gain phase margin fell from 64 deg on the schematic to 54.1 to 54.7 deg extracted. The pair's drain wiring put about 90 fF on each fold node, and the fold-node pole moved down.
     - Pair of 160/0.5, sinks of 8/0.8 and cascodes of 16/1, which lose 5% of Gm. The extracted margin is 65.7 to 66.4 deg (signoff/integrator_ota.toml), and the loops of the stability bench with the drawn OTA keep 64.4 deg or more at the three corners.
   * - stability bench
     - The loop was broken at the OTA's inverting input, which moved the input pair's gate capacitance off sum and read 58.2 deg where the unbroken loop has 62.1 deg (tt, with the pair of W/L = 200/0.7).
     - A probe source between sum and the OTA input with voltage and current injection. The loop stays closed, and the loop gain follows from both runs.
   * - reset_switch row
     - R_on C with both switch terminals at 0.9 V was 7.2 ns at ss_cold. That case never occurs, because sum stays near int_ref while the capacitor discharges.
     - The row holds the on-resistance from 0.4 to 0.5 V, where the shorted integrator lands, to 750 Ohm (1.5 ns with 2 pF).
   * - reset_switch
     - 650 fF on the OTA output left sum 155 mV away from int_ref at the end of the pulse.
     - The capacitor was moved onto sum.
   * - reset_switch
     - The first switch had 1.4 kOhm of on-resistance at tt, 6.4 kOhm at ss_cold and 7 to 12 fC of injection.
     - Wider lvt gates and half-size dummies.
   * - oneshot
     - A 23 fF timing capacitor gave a 17.7 ns pulse at tt.
     - 19 fF, which gives 15.2 ns.
   * - oneshot
     - At -40 C and 1.98 V the operating point left the pulse latch half set, and the first pulse lasted 18 us (drift bench, tt at -40 C and 1.98 V).
     - por clears the latch and discharges the timer.
   * - oneshot
     - The gate-oxide timer of W = 2 gave 12.9 to 14.1 ns across corners and crossings, under the 15 ns that 10 R_on C of the reset switch asks for (timing_oneshot).
     - W = 2.7 on the schematic, 16.0 to 17.5 ns, and later W = 1.7 with the drawn node (next rows).
   * - comparator
     - A diode-loaded first stage with a mirrored second stage and a 6 uA current-source-loaded output stage cut the delay at 1 V/us to 7.6 to 10.3 ns, but the delay at 0.1 V/us was 18.1 ns at ss_cold, a change of 10.5 ns. The output stage alone took 3 ns to slew.
     - Cross-coupled loads at 0.7 of the diodes and an inverter in place of the output stage: 4.2 to 5.5 ns at 1 V/us and a change of at most 7.0 ns (timing_comparator, every corner and crossing run).
   * - comparator
     - 4 uA of feedback gave 4.5 mV of hysteresis at tt and 5.5 mV at ff and 125 C (timing_comparator). In the deadtime bench at ff_hot and 125 C the 200 nA run takes 25 ns steps, and ngspice solved a step 2.5 mV below the threshold in the tripped state. The divider missed that pulse, one fout period grew by half, and the fitted t_d came out as -81.9 ns.
     - 1 uA of feedback, which gives 1.2 mV against the first cut's 1.1 mV, and trtol = 1 for every converter simulation. The 200 nA periods then agree to 0.1 ns (the deadtime deck at ff_hot and 125 C with the pulses saved), and that run takes 21 s against 19 s. With 1 uA alone, two of eight periods still came 25 ns early.
   * - comparator layout
     - With every strap at the right-hand end, each track ran the full row, near and far coupled by 7.8 fF, and the extracted delay at 1 V/us was 14.8 ns at tt against 5.0 ns on the schematic.
     - Straps at the middle of their nets' vias, tracks at 1.5 times the metal pitch and no finger wider than 4 um. The extracted delay is 10.2 to 11.7 ns (signoff/comparator.toml). Near and far still carry about 14 fF of wiring each, which is as much as their gates.
   * - comparator layout
     - The extracted delay change from 0.1 to 1 V/us was 11.9 ns at ss_cold. Removing wiring from the extracted netlist net by net showed where it came from: without that of second and sense it fell to 6.4 ns, without that of near and far only to 11.2 ns. second reached all four channels through a strap over the whole block and carried 13.2 fF, sense 11.6 fF, against about 4 fF of devices on each.
     - The first inverter turned over, so that second stays in the inner channels, and second and sense on the tracks nearest the rows: 7.1 and 7.8 fF, and 9.6 ns at ss_cold. The second stage's mirrors were then doubled (xm5 and xm6 W = 4, xm7 and xm10 W = 2) with 2 uA of feedback (xm9 W = 1): 7.7 ns at ss_cold, 2.4 ns at tt and 0.1 ns at ff_hot (timing_comparator on the drawn comparator). The doubled stage in the earlier extracted netlist, without the drawing change, gave 9.3 ns.
   * - oneshot layout
     - With the timing node in all four channels its wiring was 17 fF, and the extracted pulse was 27 to 29 ns.
     - The timer's devices first in both rows, xmd and xcap turned over so that their gates face the inner channels, and xcap cut to W = 1.7. The node's wiring is 9.6 fF and the pulse 15.9 to 17.8 ns.
   * - layout script
     - A strap's via next to a stub's via of the same net left a metal2 notch of 5 nm (met2.2).
     - The two are joined with metal2.
   * - output_mux
     - The tm flip-flop, clocked on the falling edge of pulse, changed the select 0.2 ns after pulse fell while half was high. This left a 0.2 ns runt on fout at ss_cold.
     - The retiming clock's falling edge is delayed by 7 to 24 ns.
   * - converter benches
     - At ngspice's default reltol the fout periods of one run scattered by 0.1 to 0.5%, and with a 5 ns step limit whole pulses were lost.
     - reltol = 1e-5 for every simulation, after which the periods of one run agree to 0.005%.
   * - converter benches
     - With the faster comparator the trip lasts about 2 ns. In deadtime at tt and 125 C the simulator took one 1 ns step across trip, pulse and the divider's latches, and the divider missed a toggle, so 200 nA read one fout period of 15 us among ones of 10 us.
     - trtol = 1 for the converter's benches. A run of the same deck with steps held to 1 ns put the fout edges within 0.3 ns of it, at 1.6 times the run time where the held steps took 2.8 times.
   * - oneshot
     - The crossings run for the design notes also printed the one-shot at ss, 125 C and 1.62 V, a point no row held. Its extracted width there was 18.77 ns against 18.75 ns.
     - xcap cut from W = 1.7 to 1.67, which gives 15.2 ns at ff, -40 C and 1.98 V and 18.6 ns at ss, 125 C and 1.62 V. The point is now the row oneshot_width_slow_hot.
   * - testmode bench
     - The first fout pulse after por lasts until the retimed select changes, 27.6 ns at tt, and was read as a width error of 12 ns.
     - The width is compared from the second switch pulse on. The first pulse is the entry into test mode, which the runt row covers.
   * - integrator_cap layout
     - The kit's generator draws a MIM capacitor of at most 30 um a side, and the single 31.47 um device of the schematic came out as 30 um, so LVS failed on its area.
     - Four units of one column, which the generator joins on both plates. Units side by side in a row were left unjoined.
   * - integrator_cap layout
     - The drawn column adds 86 fF of met3 to met4 overlap between the plates, and the extracted capacitor read 2.09 pF at tt with 15.66 um units.
     - Units of 15.3 um, after which the extracted capacitor reads 2.000 pF at tt, 2.246 pF at ss_cold and 1.769 pF at ff_hot (signoff/integrator_cap.toml).
   * - input_mirror bench
     - The bench read the saturation margins by device name (``@m.xmirror.xma...``). The extracted netlist renumbers its devices, so every run on the drawn mirror failed.
     - The margins moved to ``benches/blocks/input_margin.sp``, which runs on the schematic. The mirror bench itself probes only nets.
   * - input_mirror layout
     - In the first drawing the swap track ran beside in for the length of the phase generator (1.5 fF), and the phase generator's tracks ran over x and y to straps on one side. Each exchange moved +2.0 and -2.6 fC into out in turn at 2 uA and tt, where the schematic moves -0.43 fC each time.
     - The mirror's straps went left of the rows and the generator's right of them, with vss between the mirror's tracks and the generator's. Each exchange then moved -0.41 and -0.50 fC.
   * - input_mirror layout
     - With the switches at the end of the lower row, the midpoint tracks put about 15 fF on a and on b. The exchange charge at 20 nA read 1.0004 fC at ff_hot and 125 C against 1 fC (0.961 fC on the schematic, same bench and corner).
     - The switches went between the lower devices, raised level with them (a and b at 12 and 11 fF). The upper drains' channel, topped by vss, moved 3 um further from the generator's gate tracks, which took phase_b's coupling to y from 0.25 to 0.06 fF. The extracted charge is 0.953 fC there (signoff/input_mirror.toml).
   * - input_mirror layout
     - Drawn as 10 um fingers, the lower devices put the input pin at 0.5502 V at ss_cold, -40 C and 2 uA, against 0.5496 V for the schematic's 20 um devices, because the kit's threshold carries a term in 1/W. W/L moves both ends of the input range by nearly the same amount (-49 and -43 mV for each factor e, from a run with fingers of 10.13 um), and lower devices of L = 4 to 18 at the same W/L spread the range alike, so with the 200/2 upper devices no sizing of the lower ones left more than 0.6 mV at both ends.
     - Upper devices of 184/4 (next row) narrow the range by 1.2 mV, and fingers of 10.37 um centre it. The pin reads 0.54888 V at ss_cold and -40 C and 0.17090 V at ff_hot and 125 C on the extracted mirror.
   * - input_mirror
     - The ratio error over a period at 2 uA read -0.210% at mean - 3 sigma over the row's 30 seeds at tt on the extracted mirror. At 2 uA in sits about 90 mV above out, and the drain-induced barrier lowering of the 200/2 upper devices left y 1.4 mV below x (ss, -40 C). The lower devices, close to the edge of saturation at x = 0.12 V, turned that into a mean of -0.08%. The spread comes from the upper pair's threshold mismatch, which the exchange leaves in place. With the mismatch of the upper devices removed the one-sigma spread fell from 0.027% to 0.008%, and with that of the lower devices removed it was 0.031% (operating points of the mirror's devices alone, tt, 100 seeds). The exchange charge and the switch drop do not enter, since the figure comes from operating points and the drop is alike in both phases.
     - Upper devices at L = 4 (W/L = 184/4, eight fingers of 23/4 a side), which cut that offset to 0.8 mV and have 1.8 times the area. The row reads -0.158% over its 30 seeds on the extracted mirror, -0.159% over 100. Stronger upper devices lower the error further but widen the input range, since they pull in down at 20 nA, ff and 125 C, where the lower devices are least saturated. With the drawn lower fingers, upper devices of 8 x 24/4 leave 0.89 mV at either end of the range and a nominal error of -0.060%, 8 x 23/4 leave 1.11 mV and -0.063%, and 8 x 22/4 leave 1.33 mV and -0.066% (operating points of the mirror's devices alone at ff, 125 C, 20 nA and at ss, -40 C, 2 uA, and at tt, 27 C, 2 uA for the error).
   * - input_margin bench
     - The deck read each device's Vdsat by its schematic name. The converter configuration simulates the drawn mirror, whose extracted netlist renumbers the devices, so mirror_saturation failed there.
     - Each kind of mirror device has a copy of its size in the deck, held by controlled sources at the voltages of the mirror's labelled nets, and the copy's Vds - Vdsat is read. On the old schematic the copies gave the by-name margins to the microvolt (31.16 mV at tt and -40 C). On the drawn mirror the least margin is 17.5 mV, at ss_cold and 125 C (lower devices).
   * - input_mirror switches
     - Switches widened from W = 4 to 5 um dropped 0.529 mV at ff, 125 C and 1.62 V, against 0.540 mV at 4 um. The kit's nfet_01v8 is binned in W at L = 0.15, and 5 um sits on the edge of the 3 to 5 um bin.
     - Two fingers of 4/0.15 per switch, 0.270 mV on the schematic. Not drawn yet (Input mirror at the crossings).
   * - counter flow
     - The flow merged the cells from the platform's own copy of the library's GDS. Magic's full deck found six licon.8a errors in the routed counter, two in each of its three clkdlybuf4s15_1 cells. In that copy a2111oi_0, buf_16 and clkdlybuf4s18_1 break the same rule, and the kit's GDS has none of them.
     - GDS_FILES names the kit's GDS, and flow/run.sh counts Magic's errors in route_violations.
   * - layout script
     - Transistor rows placed at their bounds overlapped by the guard ring's well margin, and the pfet and nfet stubs of one channel met where their columns lined up, shorting sum to mid.
     - Each device starts where the last one's bounds end, and the nfet and pfet sources and drains go to tracks of their own channels, joined by met3 straps.
   * - counter bench
     - por, high from time zero, reached Icarus through d_cosim without an edge. The asynchronous clear never ran and the first code came out unknown.
     - The bench's wrapper passes por to the counter through a 1 ns delay, which turns the level at time zero into an edge. The reset test starts por unknown, which gives the same edge.
   * - counter bench
     - With a print step of 20 ns, which is also ngspice's largest step, the first nine cases took 5.3 minutes of CPU. Most of it went to the exchanges between ngspice and Icarus at every step.
     - A step of 100 ns, under the 135 ns half period at 10 uA. Over 2 ms at 2 uA and at 10 uA the edges were the same as with 20 ns, and the nine cases gave the same codes but one (7389 against 7390, the late code of idle_10u).
   * - counter bench
     - The first analog count of fout's edges read one more than Icarus in overload_10u. Subtracting an edge in the last 200 ns then read one fewer in steady_2u, because such an edge reaches Icarus in some runs and not in others.
     - A difference of one is accepted only when ngspice's last rising edge lies in the last 200 ns of the run.
   * - counter reset test
     - The first draft added the two 1-bit flags in a 1-bit expression, so two unknown outputs would have printed 0. This was found on reading, before a run.
     - Each flag is widened to int before the sum.
   * - model
     - Every logic threshold of the first model divided by V(vdd, vss). The first Newton step of the operating point starts from zero volts, so the model returned NaN and the operating point failed.
     - Thresholds divide by max(V(vdd, vss), 0.1 V).
   * - model
     - At the default trtol the trapezoidal rule stepped 25 ns across the reset pulse, and the latch states rang between -0.8 and 1.75. $bound_step compiles under OpenVAF, but ngspice gave the same result to the last digit with it.
     - Model runs take the project's reltol = 1e-5 and trtol = 1 (or method = gear), which the wrapper states.
   * - model
     - A comparator whose tanh spread was a hundredth of its hysteresis had a loop gain near 50. The solver then took steps of picoseconds through each trip, 480,000 time points for 20 us.
     - A spread of a quarter of the hysteresis, a loop gain near 2.
   * - model
     - The one-shot's timer was cleared as soon as the latch fell below half, which is also where the latch holds. The pulse relaxed between 0.5 and 1 for good.
     - The timer runs while the latch is above 0.5 and clears only below 0.2.
   * - model
     - Gates made of tanh leak through their tails. With por low, the reset gate still drew 75 pA from the ramp, and the model at 5 nA ran 0.84% slower than C dV / I + t_d.
     - Gates are smoothsteps, flat outside their range. The 5 nA half period is now within 0.035% of C dV / I + t_d.
   * - model
     - ngspice shortened the step at the trip but not at the end of the pulse. A step of 50 ns ran the ramp on through the end of the 33 ns pulse, and the model's period at 795 nA came out 2.6% short. With the step held at 20 ns or less it was within 0.04% of C dV / I + t_d at 5 nA, 200 nA, 795 nA and 2 uA.
     - Every model run caps the step at 20 ns, and the wrapper says so.
   * - model bench
     - The OTA figures came first from the OTA's own block deck, whose AC sweeps took 82 of the bench's 136 s.
     - benches/model/ota.sp holds only the operating point and the transconductance sweep.
   * - counter bench
     - The adc_bridge that turned fout into a level for Icarus made ngspice take 866,093 time points in 1 ms of the model at 5 uA, the same count with or without the cosimulation behind it, against about 360,000 without the bridge. With Icarus behind it the ms took 53 s, 19 of them in the kernel, and the bench 31 minutes of CPU.
     - The model runs alone and the bench replays its fout and por crossings into Icarus, which drives nothing back. The bench took 7.7 minutes of CPU.

Drawn input mirror
------------------

The input mirror is drawn by ``input_mirror`` in ``layout/core.tcl``. The upper devices lie in one row as eight 23/4 fingers each, in ABBA order between dummies. Above them the lower devices lie as two 10.37/9 fingers each about a common centroid, with dummies at the ends and the four exchange switches between the B fingers, phase_a outside and their tops level with the lower devices'. The phase generator follows at the end of that row, its pfets in a row above it. The mirror's straps are left of the rows and the generator's right of them. The block measures 10,045 um2 and carries 440 fF of wiring.

Both columns of the table come from the input_mirror bench with the output at 0.4 V, run in the converter configuration with ``signoff sim signoff/converter.toml input_mirror --corner C --samples 0``, with ``--schematic`` for the schematic. The mismatch lines are 100 seeds at tt and 27 C, run with ``--samples 100`` in the same way. Each netlist draws its own mismatch, since the drawn upper devices are split into fingers.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (corner, temperature)
     - Limit
     - Schematic
     - Extracted
   * - Exchange charge at 20 nA (ff_hot, 125 C)
     - 1 fC
     - 0.639 fC
     - 0.691 fC
   * - Exchange charge at 2 uA (tt, -40 C)
     - 1 fC
     - 0.454 fC
     - 0.441 fC
   * - Exchange charge at 2 uA (ss_cold, -40 C)
     - 1 fC
     - 0.516 fC
     - 0.493 fC
   * - Exchange charge at 2 uA (tt, 27 C)
     - 1 fC
     - 0.278 fC
     - 0.267 fC
   * - Highest input pin voltage (ss_cold, -40 C)
     - 0.55 V
     - 0.54886 V
     - 0.54888 V
   * - Lowest input pin voltage (ff_hot, 125 C)
     - 0.17 V
     - 0.17100 V
     - 0.17090 V
   * - Switch drop at 2 uA (tt, 27 C)
     - 0.5 mV
     - 0.410 mV
     - 0.410 mV
   * - Gap between the phases (tt, 27 C)
     - none
     - 0.30 ns
     - 1.79 ns
   * - Ratio error over a period at 20 nA, mean + 3 sigma (tt, 100 seeds)
     - 0.2%
     - 0.140%
     - 0.155%
   * - Ratio error over a period at 2 uA, mean - 3 sigma (tt, 100 seeds)
     - -0.2%
     - -0.159%
     - -0.159%

The schematic lists the lower devices as the fingers drawn, because the kit's process shift of the threshold carries a term in 1/W and a 10 um finger sits 0.6 mV higher at ss_cold than a 20 um device. The input range is the mirror's tightest figure. Its ends move together with the lower devices' W/L, and only weaker upper devices narrow it, at the cost of the ratio error at 2 uA (see the failures above). The phase gap grows with the generator's wiring, which the longer upper row stretches, and stays well inside the reset pulse. The kit's only mismatch term for nfet_01v8_lvt scales with 1/sqrt(WL) of each finger, so the fingers draw from the schematic's distribution, though another netlist takes other draws. Nearly all of the spread at 2 uA comes from the upper pair, whose threshold offset the exchange leaves in place. The row's 30 seeds give -0.158% at 2 uA and 0.156% at 20 nA on the extracted mirror.

Timing path
-----------

The comparator and the one-shot were run alone at the three corners with ``signoff sim signoff/converter.toml BENCH``, which also runs the one-shot's rows at the two crossings. Both blocks are drawn, and signoff/comparator.toml and signoff/oneshot.toml sign them off alone. Every converter bench now uses both extracted netlists. Figures marked schematic come from ``--schematic`` runs or from configurations outside the project, as the Run column says.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - Comparator delay at 1 V/us, extracted
     - 9.9, 8.8 and 10.9 ns
     - timing_comparator, tt, ss_cold, ff_hot
   * - Comparator delay at 1 V/us, schematic
     - 6.0, 5.4 and 6.7 ns
     - timing_comparator, tt, ss_cold, ff_hot, before the comparator's layout key was added
   * - Comparator delay change from 0.1 to 1 V/us, extracted
     - 2.4, 7.7 and 0.1 ns
     - timing_comparator, tt, ss_cold, ff_hot
   * - Comparator delay change from 0.1 to 1 V/us, schematic
     - 0.5, 5.7 and 2.6 ns
     - timing_comparator, tt, ss_cold, ff_hot, before the comparator's layout key was added
   * - Comparator delay change at three crossings, extracted
     - 3.0, 0.7 and 2.7 ns
     - timing_comparator, ss_cold at 125 C, ff_hot at 125 C and 1.62 V, ss_cold at 1.98 V
   * - Comparator release after a fast pull-down, extracted
     - 3.1, 2.8 and 3.4 ns
     - timing_comparator, tt, ss_cold, ff_hot
   * - Comparator hysteresis, extracted
     - 1.4, 1.4 and 1.7 mV
     - timing_comparator, tt, ss_cold, ff_hot
   * - One-shot width, extracted
     - 16.8, 17.6 and 15.7 ns
     - timing_oneshot, tt, ss_cold, ff_hot
   * - One-shot width at the crossings, extracted
     - 16.8, 16.8, 18.6 and 15.2 ns
     - timing_oneshot, ss_cold at 1.98 V, ff_hot at 125 C and 1.62 V, ss_cold at 125 C and 1.62 V, ff_hot at -40 C
   * - Trip to pulse, extracted one-shot
     - 0.68 ns
     - timing_chain, tt
   * - Supply current at 2 uA
     - 107.0 uA
     - supply, tt, every drawn block extracted (CI run of commit 5f4ccbd)

The first cut gave 52.1 ns at tt and 125 C (deadtime), with a comparator of 14.0 ns at 1 V/us. The earlier drawing of the comparator, with the other blocks on their schematics, gave 54.4 ns at ss_cold and 125 C. With the comparator drawn as now and its schematic put back through a configuration outside the project, t_d at ss_cold was 31.0 and 34.5 ns at -40 and 125 C, so the drawn comparator adds 3.3 and 4.1 ns. The same configuration with the comparator before its second stage was doubled drew 107.4 uA in supply at tt, against 106.9 uA now.

Dead time before and after drawing
----------------------------------

Each figure is t_d at 2 uA from ``signoff sim signoff/converter.toml deadtime --corner C --samples 0``. The first column was run at commit ffdda03 with ``--schematic``, after the OTA, comparator and one-shot were made faster and before any of them was drawn. The other two were run at commit 5f4ccbd, with ``--schematic`` for every block on its schematic and without it for the six drawn blocks extracted. The one-shot's timer is sized for the 9.6 fF of its drawn node, so its schematic alone gives a pulse about 4 ns short, and the middle column reads low by about that much.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Schematic before drawing
     - Schematic, final sizes
     - Extracted
   * - tt
     - -40 C
     - 27.1 ns
     - 23.0 ns
     - 32.4 ns
   * - tt
     - 125 C
     - 29.3 ns
     - 26.1 ns
     - 36.7 ns
   * - ss_cold
     - -40 C
     - 27.8 ns
     - 23.6 ns
     - 34.0 ns
   * - ss_cold
     - 125 C
     - 30.1 ns
     - 26.7 ns
     - 38.4 ns
   * - ff_hot
     - -40 C
     - 26.0 ns
     - 22.3 ns
     - 30.8 ns
   * - ff_hot
     - 125 C
     - 28.4 ns
     - 25.4 ns
     - 35.0 ns

Every point before drawing is under the 50 ns budget, and the extracted core keeps 21.6 ns of the 60 ns limit at its worst point. The drawing adds 9 to 12 ns. The comparator's drawing takes 3 to 4 ns of it (the run with its schematic put back, under Timing path), and the one-shot's pulse, short on its schematic alone, about 4 ns. Over the 10 mismatch samples of row dead_time_mismatch at tt and 125 C, t_d ran from 35.9 to 38.4 ns in the CI run of commit 5f4ccbd, against 49.6 to 55.3 ns over 8 samples of the first cut. The stretch row (30 ns) stays missed at every point.

Mismatch
--------

The rows below ran in CI on commit 5f4ccbd, on the extracted core at tt, each mismatch sample against its own reference where the row says so.

.. list-table::
   :header-rows: 1

   * - Row
     - Samples
     - Range
     - Limit
   * - gain_drift_mismatch, -40 C and 125 C at 1.62 V
     - 10
     - 0.12 to 0.29%
     - 1.5%
   * - dead_time_mismatch, 125 C
     - 10
     - 35.9 to 38.4 ns
     - 60 ns
   * - low_end_hot_mismatch, 125 C
     - 30
     - 0.71 to 0.74%
     - 5%
   * - residual_mismatch
     - 10
     - 0.072 to 0.089%
     - 1%
   * - mirror_swapped_error_low and _high, mean and 3 sigma
     - 30
     - 0.156% and -0.158%
     - 0.2%

The drift bench draws a sample's mismatch in two separate decks, its reference at 27 C and 1.8 V and its point. Each deck prints the threshold shift that the sample gives one device of the bias block (``mismatch_probe_reference_mv`` and ``mismatch_probe_point_mv``, from ``delvto`` of ``xbias.xinlow``). In the 12 samples of the -40 C and 1.62 V point read for this, the two were equal (for example -0.551743 mV in both decks of sample 1), so the reference and the point of a sample carry the same mismatch.

Gain drift under mismatch
-------------------------

``make drift-mismatch`` runs the gain drift of 30 mismatch samples at every point of gain_drift and tabulates it with ``measure.sweep``. It ran on commit 5f4ccbd in two parts, which together cover its four points. The two points at 1.62 V, where the first cut drifted most, came from the earlier form of the target, ``signoff sim signoff/converter.toml drift --corner tt --samples 30``, which took the points of row gain_drift_mismatch. The two points at 1.98 V came from ``signoff sim signoff/converter.toml drift --corner tt --samples 30 --at temp=-40,125 --at vdd=1.98``, tabulated by ``python3 -m measure.sweep build/signoff/converter.sim.drift/spec/drift gain_drift_pct 1.5``. No sample missed the 1.5% limit. In all 60 samples of the second part the mismatch probe read the same in the reference and the point deck.

.. list-table::
   :header-rows: 1

   * - Point
     - Samples
     - Least
     - Greatest
     - Mean
     - Sigma
     - Over 1.5%
   * - tt, -40 C, 1.62 V
     - 30
     - 0.210%
     - 0.293%
     - 0.257%
     - 0.022%
     - 0
   * - tt, 125 C, 1.62 V
     - 30
     - 0.103%
     - 0.221%
     - 0.157%
     - 0.033%
     - 0
   * - tt, -40 C, 1.98 V
     - 30
     - 0.038%
     - 0.105%
     - 0.066%
     - 0.018%
     - 0
   * - tt, 125 C, 1.98 V
     - 30
     - 0.056%
     - 0.182%
     - 0.121%
     - 0.035%
     - 0

Without mismatch the same run gave 0.250%, 0.073%, 0.163% and 0.115% at -40 C and 1.62 V, -40 C and 1.98 V, 125 C and 1.62 V, and 125 C and 1.98 V. The first cut drifted 0.41 to 0.74% over 8 samples at -40 C and 1.62 V.

Idle input at 125 C
-------------------

With no input current the input node falls to 1.9 mV, yet 3.4 nA still leaves sum at tt and 125 C, so the output keeps running near 1.7 kHz (bench idle, ``signoff sim signoff/converter.toml idle --corner tt --at temp=125`` at commit 5f4ccbd). At the first swapped mirror it was 3.9 nA and 1.9 kHz. A probe of that first run found 1.7 nA of it at the drain of the mirror's output upper device. The off exchange switches see only millivolts, so finding 14's path through them is not what sets the idle rate. It does not add to a real input, since the 20 nA point at 125 C stays within 0.9% of its line (low_end_hot). The fuel gauge reads the idle rate as about 3.4 nA of replica current, 34 uA of load, at 125 C.

Block targets not met yet
-------------------------

The following targets of the plan are not met in the block benches. None is a limit of the specification. The rows that they feed, dead time, residual, gain, gain drift, the low end at 125 C and supply, are all met on the extracted core in the CI run of commit 5f4ccbd (README), and that closes them. The mirror's misses at the crossings stay in signoff/pending as mirror_crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Target
     - Measured (bench, corner)
   * - OTA open-loop gain at 125 C, output at 0.4 V
     - 70 dB
     - 47.2 dB (front_ota, ff at 125 C and 1.98 V), analysed below
   * - OTA transconductance at 2 uA of output
     - 0.5 mS
     - 0.35 mS at tt, 0.39 mS at ss_cold, 0.29 mS at ff, 125 C and 1.62 V (front_ota). The lvt pair's gm/Id stops near 19 /V even far into weak inversion, so 0.5 mS needs about 66 uA of tail and more cascode current, which would take the supply row past 120 uA.
   * - OTA input offset, 3 sigma
     - 6 mV, the leakage budget's offset across the guarded switch
     - 7.5 mV (front_ota on the drawn OTA, tt, 10 mismatch samples, sigma 2.49 mV), mostly from the 6.4 um2 sinks, which the fold-node pole keeps small. It changes the low-end row very little, because the leakage into sum is 65 pA at ff and 125 C with 6 mV across the guarded gate and 65 pA with the guard off (front_switch). The junctions on sum set it, not the offset.
   * - Input mirror ratio change over a period, 20 nA to 2 uA, output at 0.4 V
     - 0.3%
     - 0.49% at ff_hot and 0.35% at tt, both at 125 C, on the extracted mirror (input_mirror), and 0.13 to 0.14% at tt, ss_cold and ff_hot at -40 C
   * - Switch charge injection
     - 2 fC
     - 2.16 fC (front_switch, ff_hot)
   * - Comparator current
     - 40 uA
     - 20 to 26 uA (timing_comparator), which only helps the supply row

OTA gain when hot
-----------------

The OTA's open-loop gain is lowest with its output at 0.4 V, where the output cascode has least headroom. What the integrator sees is the whole ramp: as the output moves from 0.4 V to 0.9 V, sum moves by the input shift below (front_ota, printed as ``input_shift_over_ramp_uv``). The charge it takes is (C + C_sum) times that shift, with C_sum (650 fF, the pair's gate and the mirror's drain) below 1.6 pF, so the error is at most 1.8 times the shift over the 0.5 V of C dV.

.. list-table::
   :header-rows: 1

   * - Run (front_ota)
     - A0 at 0.4 V
     - Input shift over the ramp
     - Gain error, at most
   * - tt, 27 C, 1.8 V
     - 57.1 dB
     - 306 uV
     - 0.11%
   * - ss, -40 C, 1.62 V
     - 61.9 dB
     - 223 uV
     - 0.08%
   * - ff, 27 C, 1.8 V
     - 57.2 dB
     - 339 uV
     - 0.12%
   * - ff, 125 C, 1.98 V
     - 47.2 dB
     - 576 uV
     - 0.21%
   * - ff, 125 C, 1.62 V
     - 47.6 dB
     - 571 uV
     - 0.21%

The error is the same fraction of C dV at every input current, because the ramp always spans 0.4 V to 0.9 V. Its effect on each row it feeds is therefore small. The gain row (8% at tt) sees 0.11%. The residual row sees only the change of the error with current, which comes from the I/Gm step of at most 7 mV in the output range and is about 0.01%. The gain drift row sees the change from 27 C to 125 C at one process corner, at most 0.09% at ff against 1.5%. The low-end row at 125 C compares 20 nA with a line fitted at the same temperature, which carries the same fraction, so the error cancels to below 0.01%. The 70 dB target is therefore not needed by any row, and it is closed by this analysis.

Crossings
---------

The block benches and the function bench were run once outside CI at four crossings of the ranges, with ``signoff sim signoff/converter.toml BENCH --corner ss_cold`` (slow and cold at 1.62 V), ``--corner ff_hot --at temp=125 --at vdd=1.62`` (fast and hot at low supply), and with ``signoff sim signoff/crossings/converter.toml BENCH`` at ss_cold_rc_low (ss, -40 C, 1.62 V, R and C low) and ff_hot_rc_high (ff, 125 C, 1.98 V, R and C high). The front-end benches ran on the drawn OTA, switch and capacitor before the one-shot's W = 1.67, which they do not contain. The input benches ran on the final drawn mirror. The timing benches ran on the final comparator, the timing chain before the timer cut. The function bench ran on commit 5f4ccbd. The comparator's twelve points of temperature and supply are under Timing path.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold
     - ff, 125 C, 1.62 V
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - function, error against I/(2 C dV), limit 15%
     - 11.5%
     - 12.2%
     - 12.3%
     - 11.3%
   * - front_ota, Gm at 2 uA and unity-gain margin
     - 0.40 mS, 65.7 deg
     - 0.29 mS, 66.8 deg
     - 0.40 mS, 65.7 deg
     - 0.29 mS, 66.8 deg
   * - front_cap, extracted capacitance
     - 2.246 pF
     - 1.769 pF
     - 1.769 pF
     - 2.246 pF
   * - front_switch, on-resistance where sum lands, injection
     - 402 Ohm, 3.2 fC
     - 438 Ohm, 3.0 fC
     - 402 Ohm, 3.2 fC
     - 304 Ohm, 4.8 fC
   * - front_reset, sum from int_ref at the end of the pulse
     - 0.5 mV
     - 5.7 mV
     - -0.2 mV
     - 5.2 mV
   * - input_settle, 20 nA rise and fall
     - 153 and 62 us
     - 153 and 113 us
     - 153 and 62 us
     - 153 and 113 us
   * - input_select, highest input pin, drop
     - 0.555 V, 6.4 mV
     - 0.424 V, 7.0 mV
     - 0.555 V, 6.4 mV
     - 0.422 V, 5.5 mV
   * - timing_comparator, delay change, limit 10 ns
     - 7.7 ns
     - 0.7 ns
     - 7.7 ns
     - 1.2 ns
   * - timing_chain, pulses per held trip and divider misses
     - 2 and 0
     - 2 and 0
     - 2 and 0
     - 2 and 0
   * - input_mirror, ratio error at 20 nA and 2 uA, 3 sigma of 30 samples, limit 0.2%
     - 0.145% and -0.227%
     - 0.547% and -0.091%
     - 0.145% and -0.227%
     - 0.547% and -0.090%
   * - input_mirror, exchange charge at 20 nA, limit 1 fC
     - 0.36 fC
     - 0.66 fC
     - 0.36 fC
     - 0.69 fC
   * - input_mirror, input pin range
     - 0.209 to 0.549 V
     - 0.171 to 0.417 V
     - 0.209 to 0.549 V
     - 0.171 to 0.511 V
   * - input_mirror, switch drop at 2 uA, limit 0.5 mV
     - 0.42 mV
     - 0.54 mV
     - 0.42 mV
     - 0.44 mV
   * - input_margin, least Vds - Vdsat
     - 17.5 mV
     - 18.4 mV
     - 17.5 mV
     - 18.5 mV

Every block kept working at every point run. Three figures of the mirror miss there, all targets of the plan whose rows hold at the three corners. With its samples drawn at the slow corner the 2 uA ratio error reads -0.227%. At 125 C the 20 nA ratio error reads 0.547%, since the mirror's junction leakage is a larger share of 20 nA there, and the switch drop at 2 uA and 1.62 V reads 0.54 mV. The rows these feed hold in CI on the extracted core: the low end at 125 C within 0.86% of its line, the gain drift at most 0.44%, and the residual at most 0.11%. The three stay in signoff/pending as mirror_crossings. At ff, 125 C and a hot reset sum is still 5.2 to 5.7 mV from int_ref when the pulse ends. That offset starts every ramp from the same place, so it moves the gain at that corner by about 1%, and the gain drift row, which compares each corner with itself at 27 C, sees it (0.44% at most in CI). The function bench's spread is the capacitor's, 1.769 to 2.246 pF. The one-shot's width at the crossings is in the table under Timing path. The input pin through the select reaches 0.555 V at ss_cold, 6.4 mV above the mirror's own input. The mirror now settles at 20 nA in 153 us, against 110 us before its upper devices went to L = 4.

Input mirror at the crossings
-----------------------------

The three misses of mirror_crossings were rerun on the schematic as a baseline, and five sizings were tried against them, each in a scratch copy of cells/input_mirror.spice with the copies in benches/blocks/input_margin.sp sized to match. Neither the cell nor the drawing was changed. Every figure below comes from one of the four runs in the first table, made for the baseline and for each attempt with the project's fixed seeds, at most three simulations at a time.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Command
   * - ss_cold
     - ``signoff sim signoff/converter.toml input_mirror input_margin --corner ss_cold --schematic --samples 30``
   * - ff, 125 C, 1.62 V
     - ``signoff sim signoff/converter.toml input_mirror input_margin --corner ff_hot --at temp=125 --at vdd=1.62 --schematic --samples 30``
   * - tt
     - ``signoff sim signoff/converter.toml input_mirror input_margin --corner tt --schematic --samples 30``
   * - ff_hot
     - ``signoff sim signoff/converter.toml input_mirror input_margin --corner ff_hot --schematic --samples 0``

The analysis also used nominal runs of the input_mirror decks that signoff wrote for ff, 125 C and 1.62 V and for ss, -40 C and 1.62 V, run again with ``ngspice -b run.sp`` after its cells.spice was replaced by a variant. These are marked nominal below.

The 20 nA ratio error at ff and 125 C (0.525% at mean + 3 sigma on the schematic, 0.464% nominal) is mostly junction leakage of the upper devices' drains. Out sits at 0.4 V and in at 0.171 V, so the output drain leaks more than the input drain, and the difference adds to the output current. The nominal error falls to 0.189% with the upper devices' junction areas set to zero, to 0.444% with those of the lower devices and the switches set to zero, and to 0.177% with all of them set to zero. What remains is the drain-induced offset between x and y, which grows with out - in (0.134% with the output at 0.3 V and no junctions), and which the lower devices turn into current because they sit only 18 mV past Vdsat there. The 30 samples add about 0.06% at 3 sigma. Even a mirror without junctions would therefore read about 0.24%, so no sizing of the junctions alone meets 0.2%. The drain area can be halved by letting two fingers of one device share a drain, which the ABBA order already puts side by side. A stronger upper device raises x but adds drain area in proportion. A longer lower device at the same W/L weakens the conversion of the offset but raises the exchange charge, since that charge is the lower devices' drain capacitance carried across the offset. Lower fingers of 20.74/18 on attempt 2 below gave 1.96 fC at 20 nA (nominal, ff, 125 C) and 2.00 fC at 2 uA (nominal, ss, -40 C), against 1 fC.

The 2 uA ratio error at ss_cold (-0.213% at mean - 3 sigma on the schematic) has a nominal part of -0.119% and a sigma of 0.031%. In sits 0.149 V above out, the drain-induced barrier lowering of the upper devices leaves y below x, and the lower devices near the edge of saturation turn that into the mean. The spread is the upper pair's threshold mismatch, which the exchange leaves in place, so it falls as 1/sqrt(WL) of the upper devices. A longer upper device at the same W/L cuts both, at the cost of area and capacitance on in and of drain junction, which feeds the 20 nA figure. A stronger upper device cuts the mean but pulls in down at 20 nA, ff and 125 C, where the input pin has 1.0 mV to its 0.17 V limit, and the input pin has 1.1 mV to its 0.55 V limit at ss_cold and -40 C.

The switch drop is 2 uA through one closed nfet_01v8 switch of W/L = 4/0.15 with 1.62 V on its gate and 0.13 V on its source, 270 Ohm at ff and 125 C. It is worse at ss, 125 C and 1.62 V, 0.669 mV on the schematic, a point that the ss_cold run prints at 125 C and that no row holds. A wider switch adds junction on a, b, x and y, which leaks at 125 C and adds to the exchange charge, and loads the phase generator. The kit's nfet_01v8 is binned in W at L = 0.15 (3 to 5 um and 5 to 7 um among others), and the drop does not fall evenly with W (nominal operating points at 2 uA).

.. list-table::
   :header-rows: 1

   * - Switches
     - 4 um
     - 5 um
     - 6 um
     - 7 um
     - 8 um
     - two fingers of 4 um
   * - Drop at 2 uA, ff, 125 C, 1.62 V (nominal)
     - 0.540 mV
     - 0.542 mV
     - 0.400 mV
     - 0.328 mV
     - 0.288 mV
     - 0.270 mV

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Reason
   * - 1
     - Switches from W = 4 to 5 um.
     - On-resistance in proportion, for the switch drop.
   * - 2
     - Upper devices' drains shared in pairs of fingers, drain area 26.68 um2 and perimeter 186.32 um a device against 53.36 um2 and 368.58 um, size unchanged.
     - Drain leakage, for the 20 nA error at 125 C.
   * - 3
     - Each switch as two fingers of 4/0.15.
     - Attempt 1 found the 5 um switch no stronger than the 4 um one. Two fingers stay in the bin of the 4 um device and halve the resistance.
   * - 4
     - Upper devices at 368/8 (sixteen 23/8 fingers a side), drains shared as in attempt 2.
     - Same W/L at twice the length, for half the barrier lowering and half the threshold spread, for the 2 uA error. Shared drains hold the drain area at the baseline's.
   * - 5
     - Upper devices at 336/8 (sixteen 21/8 fingers a side), drains shared, lower fingers from 10.37 to 10.15 um, switches as in attempt 3.
     - Attempt 4 widened the input range past 380 mV. A weaker upper device narrows it, the lower fingers centre it, and the switches of attempt 3 meet the drop.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Figure (run)
     - Limit
     - Baseline
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Ratio error at 2 uA, mean - 3 sigma of 30 (ss_cold)
     - -0.2%
     - -0.213%
     - -0.212%
     - -0.213%
     - -0.211%
     - -0.147%
     - -0.158%
   * - Ratio error at 20 nA, mean + 3 sigma of 30 (ff, 125 C, 1.62 V)
     - 0.2%
     - 0.525%
     - 0.523%
     - 0.371%
     - 0.550%
     - 0.480%
     - 0.470%
   * - Switch drop at 2 uA (ff, 125 C, 1.62 V)
     - 0.5 mV
     - 0.540 mV
     - 0.529 mV
     - 0.540 mV
     - 0.270 mV
     - 0.541 mV
     - 0.270 mV
   * - Switch drop at 2 uA, 125 C (ss_cold)
     - no row
     - 0.669 mV
     - 0.526 mV
     - 0.669 mV
     - 0.334 mV
     - 0.672 mV
     - 0.335 mV
   * - Ratio error at 20 nA, mean + 3 sigma of 30 (tt)
     - 0.2%
     - 0.132%
     - 0.132%
     - 0.132%
     - 0.132%
     - 0.096%
     - 0.100%
   * - Ratio error at 2 uA, mean - 3 sigma of 30 (tt)
     - -0.2%
     - -0.147%
     - -0.147%
     - -0.147%
     - -0.146%
     - -0.095%
     - -0.103%
   * - Highest input pin, -40 C (ss_cold)
     - 0.55 V
     - 0.54886 V
     - 0.54885 V
     - 0.54886 V
     - 0.54884 V
     - 0.54854 V
     - 0.54973 V
   * - Lowest input pin, 125 C (ff_hot)
     - 0.17 V
     - 0.17100 V
     - 0.17090 V
     - 0.17453 V
     - 0.17059 V
     - 0.16839 V
     - 0.17014 V
   * - Least Vds - Vdsat (all four runs)
     - 0 V
     - 17.9 mV
     - 18.0 mV
     - 17.9 mV
     - 18.2 mV
     - 22.6 mV
     - 19.8 mV
   * - Largest exchange charge, 20 nA and 125 C (ff_hot)
     - 1 fC
     - 0.639 fC
     - 0.677 fC
     - 0.609 fC
     - 0.785 fC
     - 0.513 fC
     - 0.564 fC
   * - Gate area of the upper pair
     - none
     - 1,472 um2
     - 1,472 um2
     - 1,472 um2
     - 1,472 um2
     - 5,888 um2
     - 5,376 um2

Attempt 5 meets the 2 uA error at ss_cold and the switch drop on the schematic, and keeps every other row of the mirror at the points run. It leaves the input pin 0.14 mV above 0.17 V and 0.27 mV below 0.55 V, against 1.0 and 1.1 mV for the baseline, multiplies the upper pair's gate area by 3.65, raises the exchange charge at 2 uA and -40 C from 0.516 to 0.529 fC (ss_cold), and slows the mirror. At tt its 20 nA step settles in 348 us rising and 187 us falling, against 140 and 71 us for the baseline (``signoff sim signoff/converter.toml input_settle --corner tt --schematic --samples 0``). The converter benches wait for the mirror to settle before they count edges, so their waits would have to grow with it. Attempt 3 meets the drop alone and costs 0.025% on the 20 nA error at 125 C and 0.15 fC of exchange charge. Attempt 4 meets the 2 uA error alone and breaks the input pin's low limit (0.16839 V). No attempt meets the 20 nA error at ff and 125 C. The best is attempt 2 at 0.371%. The analysis above puts a mirror without any junction at about 0.24%, and the offset that remains is bounded by the exchange charge through the lower devices and by the input range through the upper ones. Attempt 4's longer upper devices moved the nominal figure only from 0.464% to 0.444%. The figure is therefore out of reach of the mirror's sizing.

Not run: any attempt drawn or extracted, which would move the input range by up to 0.6 mV as the drawn fingers did before, the crossings ss_cold_rc_low and ff_hot_rc_high, mismatch at ff_hot and 1.98 V, input_select, input_settle other than for the baseline and attempt 5 at tt, and the converter benches (function, low_end_hot, drift) with any variant.

Verilog-A model
---------------

model/converter.va models the converter with six continuous states, one node each. ``make model`` compiles it with OpenVAF into build/model/converter.osdi, which the [spice] osdi key loads. The ramp u is the capacitor's charge as a share of C dV. The comparator c is a tanh with hysteresis on a state of its own. The one-shot is a smooth latch p that a timer w clears after the dead time, and the divide-by-2 is a master-slave pair m, q of smooth latches clocked by p. Nothing in it uses cross, timer, transition, idtmod or absdelay. With tau = 0.2 ns, h the hysteresis as a share of the swing, H(x) = (1 + tanh x) / 2 and S a smoothstep that is flat outside 0 to 1, the states follow

.. math::

   C\,dV \frac{du}{dt} = I + I_x(I) - r\,C\,dV \frac{u}{\tau}, \qquad r = 1 - \left(1 - S\!\left(\tfrac{p - 0.2}{0.6}\right)\right)(1 - por)

   \tau \frac{dc}{dt} = H\!\left(\frac{u - 1 + h\,c}{h/4}\right) - c

   \tau \frac{dp}{dt} = H\!\left(\frac{c + p - 2e - 0.5}{0.15}\right) - p, \qquad e = H\!\left(\frac{w - 1}{0.005}\right)

   t_d(I) \frac{dw}{dt} = S\!\left(\frac{p - 0.5}{0.3}\right) - S\!\left(\frac{0.2 - p}{0.1}\right) \frac{t_d(I)}{\tau} w

   \tau \frac{dm}{dt} = S\!\left(\frac{0.3 - p}{0.2}\right)(1 - q - m), \qquad \tau \frac{dq}{dt} = S\!\left(\frac{p - 0.7}{0.2}\right)(m - q) - por\;q

so that the half period is C dV / (I + I_x(I)) + t_d(I). The excess I_x is the current that sum takes beyond the line's mirror ratio. It is given at 5, 20 and 200 nA and 2 uA and runs straight between them in log I, held at its end values outside. The dead time is t_d(I) = td + d_fast (s / 1 V/us)^(-k), with the ramp's slope s = swing (I + I_x) / C dV and k = log10(d_slow / d_fast), so that the comparator's delay passes through its values at 1 and 0.1 V/us. fout is q, or in test mode p for its first ``width``, driven through 1 kOhm into the pin's load. por holds the ramp in reset and clears p, w and q. The pins iin and itest sink (V - vpin) / rpin. The ramp is reset for the whole dead time, so the model matches the transistors in its period and edges, not in the ramp's waveform during the dead time. model/converter_model.spice wraps the instance as ``converter_model_top`` with the same ports as the transistor subcircuit, and takes its card, ``converter_card``, from the caller.

The model has no defaults. Each parameter's default lies outside its range or is refused by ``$param_given``, so a card that leaves one out stops the run with "is out of bounds" or "every parameter must be given". The known-answer tests in tests/test_model.py compile the model and run it with an empty card, a card without hysteresis and one without excess_5n, and each must fail. A full card must give the half period of its equation at 2 uA within 0.2%.

The model bounds its own time step. The trapezoidal rule rings on a stiff state when its step is much longer than the state's time constant, so with a 100 ns step the ramp's reset and the timer's clear did not settle, and a step across the trip misplaced it. The model holds the step to an eighth of the dead time from the trip until the timer is clear, and before that to the time left to the trip. The model bench still runs it at reltol = 1e-5, trtol = 1 and a step of at most 20 ns, as the project's [spice] options give.

The bench ``model`` (measure/model.py) runs five block decks on the netlists that signoff hands over and writes the card to parameters.spice in its run folder. It then runs the model and the transistors at 200 nA and 2 uA (benches/twopoint.sp) and at 20 nA and 5 nA (benches/model/low.sp). The low deck measures the first whole period of fout, the second and third ramps. Starting from the operating point at its input, the mirror has settled by then, and at tt and 27 C that period matched the next one to within 1e-6 (the deck's first runs, with five ramps). The bench runs at each corner's own temperature and at 85 and 125 C, where its rows are. Each parameter comes from these block figures.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Parameter
     - Meaning
     - Block runs
   * - cdv
     - Input charge of one ramp, C times the swing over the mirror ratio.
     - C from benches/blocks/front_cap.sp. The mirror ratio is the mean over 200 nA and 2 uA of each current's harmonic mean over the mirror's two phases, with the open switch's draw added (benches/model/summing.sp).
   * - swing
     - Ramp swing.
     - 0.5 V plus the comparator's rising threshold above 0.9 V (benches/blocks/timing_comparator.sp) less the OTA's offset as a buffer (benches/model/ota.sp).
   * - td
     - Dead time of one ramp less the comparator's delay.
     - The one-shot's trip-to-pulse delay and width (benches/blocks/timing_oneshot.sp), and C/Gm, since sum sits I/Gm below int_ref while the ramp runs to comp_ref (Gm at 2 uA from benches/model/ota.sp).
   * - delay_fast, delay_slow
     - The comparator's delay at 1 and 0.1 V/us.
     - benches/blocks/timing_comparator.sp.
   * - excess_5n, excess_20n, excess_200n, excess_2u
     - Current that sum takes beyond the line's ratio at each input, positive in the direction of the input current. excess_20n is the leakage that the bench prints.
     - The mirror's output in both phases and the open switch's draw, with sum held at int_ref plus the OTA's offset and ramp at 0.65 V (benches/model/summing.sp), divided by the ratio, less the input.
   * - width
     - Pulse on fout in test mode.
     - The one-shot's width.
   * - vpin, rpin
     - The input pin as a voltage behind a resistance.
     - The line through the pin's level at 20 nA and 2 uA, through the input select and the mirror (benches/model/summing.sp).
   * - hysteresis
     - The comparator's hysteresis.
     - benches/blocks/timing_comparator.sp, on a 10 mV/us triangle.

Each row below is one run of ``signoff sim -j 2 signoff/converter.toml model --corner C`` at commit 8341247 on the extracted core. The bench ran at the corner's own temperature and at 85 and 125 C, and each temperature gives its own parameters. The transistor columns are the two-point line of the same bench's transistor run.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - cdv (fC)
     - Transistors' C dV (fC)
     - td + delay_fast (ns)
     - Transistors' t_d (ns)
     - delay_slow (ns)
     - Leakage, excess at 20 nA (pA)
     - Excess at 5 nA (pA)
   * - tt, 27 C
     - 999.78
     - 996.17
     - 33.23
     - 34.20
     - 12.29
     - 20.4
     - 9.9
   * - tt, 85 C
     - 999.17
     - 996.14
     - 34.64
     - 35.58
     - 12.13
     - 20.7
     - 12.9
   * - tt, 125 C
     - 998.39
     - 996.38
     - 35.46
     - 36.66
     - 11.62
     - 136.1
     - 532.8
   * - ss_cold, -40 C
     - 1124.51
     - 1122.70
     - 33.37
     - 34.02
     - 16.56
     - 19.9
     - 8.3
   * - ss_cold, 85 C
     - 1122.81
     - 1120.64
     - 36.74
     - 37.28
     - 14.52
     - 21.4
     - 12.8
   * - ss_cold, 125 C
     - 1121.84
     - 1120.35
     - 37.60
     - 38.42
     - 13.87
     - 127.8
     - 376.0
   * - ff_hot, 85 C
     - 883.30
     - 879.95
     - 32.94
     - 33.94
     - 10.76
     - 19.7
     - 13.7
   * - ff_hot, 125 C
     - 882.58
     - 881.07
     - 33.69
     - 34.98
     - 9.79
     - 152.8
     - 773.5

The same runs gave these agreements, each the frequency of one reading against another.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Model against transistors, worse of 200 nA and 2 uA (%)
     - Model against transistors at 20 nA (%)
     - Model against transistors at 5 nA (%)
     - Model at 5 nA against its line (%)
     - Transistors at 5 nA against their line (%)
   * - tt, 27 C
     - 0.268
     - 0.305
     - 0.312
     - 0.214
     - 0.247
   * - tt, 85 C
     - 0.180
     - 0.232
     - 0.249
     - 0.262
     - 0.323
   * - tt, 125 C
     - 0.030
     - 0.113
     - 0.368
     - 10.62
     - 10.99
   * - ss_cold, -40 C
     - 0.171
     - 0.156
     - 0.152
     - 0.266
     - 0.241
   * - ss_cold, 85 C
     - 0.123
     - 0.124
     - 0.128
     - 0.299
     - 0.304
   * - ss_cold, 125 C
     - 0.014
     - 0.033
     - 0.143
     - 7.52
     - 7.67
   * - ff_hot, 85 C
     - 0.219
     - 0.320
     - 0.358
     - 0.249
     - 0.380
   * - ff_hot, 125 C
     - 0.093
     - 0.118
     - 0.636
     - 15.39
     - 16.17

The rows that these feed are model_agreement (corner temperatures), model_agreement_hot (125 C, at most 2%), low_end_model and low_end_transistors (85 C, stretch, at most 5%) and low_end_model_agreement (85 C, stretch, at most 2%). All are met at every corner. The model's C dV sits 0.1 to 0.4% above the transistors' and its dead time at 2 uA 0.5 to 1.3 ns below. The bench does not separate the sources of that difference. The switch's charge injection and the mirror's exchange charge are not among the parameters. At 125 C the excess at 5 nA is 7.5 to 15.5% of the input, so 5 nA lies far off the line there at every corner, in the model and in the transistors alike. No row holds 5 nA at 125 C, which is below the specification's range.

``make model-records`` runs the model bench at tt, ss_cold and ff_hot, keeps each corner's parameters as build/records/parameters_CORNER.spice, and writes the model's transfer at 14 currents from 5 nA to 2 uA as build/records/transfer_CORNER.csv, with the line fitted from 20 nA up and the residual of each reading. It also writes build/records/load_step.csv, the frequency of each fout period at tt while the input steps from 200 nA to 2 uA at 40 us. It prints the run behind each file. At commit 8341247 ``python3 -m measure.records build/records tt ss_cold ff_hot`` was run on the cards of the model bench runs above, copied to build/records, in place of ``make model-records``, which would have run the model bench again. The model's own line from 20 nA up read 500.60, 444.72 and 566.97 kHz/uA with t_d of 34.27, 34.67 and 33.87 ns at tt, ss_cold and ff_hot, and its 5 nA reading lay 0.197, 0.232 and 0.241% off that line. The line's t_d lies above the model's td + delay_fast because the comparator's delay grows as the ramp slows. In the load step the first whole period after the step already reads the 2 uA frequency, 937.66 kHz against 937.70 kHz settled. The datasheet's plots of the model were not redrawn from these records.

The fault tests/faults/oneshot_timer_capacitor.patch sizes the one-shot's timing capacitor at W = 2.2 in the schematic and the layout alike. That is 1.67 scaled by the 1.33 by which the schematic alone runs short (12.4 to 12.9 ns against 16.8 ns), the slip of sizing the timer without the 9.6 fF of its drawn node. It was checked in a scratch copy of the project with the patch applied and ``make model layout``. There ``signoff sim -j 2 signoff/converter.toml timing_oneshot --corner tt`` read a width of 19.55 ns against 16.77 ns on the clean design, so row oneshot_width missed its limit of 18.75 ns. The model bench on the same copy (``signoff sim -j 2 signoff/converter.toml model --corner tt``) read a td of 36.01 ns against 33.23 ns and still agreed with the transistors to 0.317%. ``signoff run signoff/converter.toml --only faults -j 2 --out build/signoff/faults_check`` then ran each fault's row in its own patched copy. oneshot_width read 18.44 to 20.23 ns over the three corners and failed, and function_typical read 96.2% under the half capacitor and failed. That command also starts a run of every row on the clean design, which was stopped, so it reached no verdict on the faults check.

Counter
-------

rtl/counter.sv counts the rising edges of fout in a domain clocked by fout and sends one 13-bit code for each window of 4096 cycles of the 1 MHz clock. por clears all 77 registers of both domains asynchronously, so reset needs no fout edge.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 1 MHz clock of the window divider and the serial output
   * - por
     - input
     - power-on reset, active high, asynchronous clear of every register
   * - fout
     - input
     - the converter's output, which clocks the counting domain
   * - sdo
     - output
     - code, MSB first, one bit per clk cycle
   * - frame
     - output
     - high during the 13 clk cycles that carry a code on sdo

A 12-bit divider marks each window end, where the clock domain toggles a request. The request crosses into the fout domain through two flip-flops. The fout edge that finds it changed is the third after the toggle. That edge still counts in the closing window, loads the count, saturated at 8191, into the holding register and clears the count. The fout domain's copy of the request level is the acknowledge, which crosses back through two flip-flops. When it changes, the clock domain queues the holding register as a frame. The holding register stays still until the next request, so its bits cross without synchronisers. At 20 nA the load edge comes up to 300 us after the window end.

A request is held until it is acknowledged. A window end that finds the last request unacknowledged, because fout has stopped, queues a zero frame and does not toggle again, since a second toggle would cancel the first and merge two windows. When fout runs again the pending request is served and its code goes out late as a frame of its own. Each window end therefore gives one frame, and below saturation the codes sum to the fout edges. Frames leave in the order they fall due. One frame is sent from the shift register while one more waits. Two frames fall due within one frame's time only around a window end, as a zero frame and a late code or as a late code and the next window's code, so one waiting place is enough.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - clk cycle after the frame is loaded
     - frame
     - sdo
   * - 1
     - high
     - bit 12 (MSB)
   * - 2 to 12
     - high
     - bits 11 to 1
   * - 13
     - high
     - bit 0
   * - 14
     - low
     - low

sdo and frame come from flip-flops on the rising edge of clk and are read at the next rising edge. At least one low cycle of frame separates two frames, and sdo is low outside frames.

The self-checking bench runs the converter's Verilog-A model in ngspice (benches/counter/counter.sp, with the sources of the function bench) and replays its fout and por into the counter in Icarus. The model's run writes fout and por to a binary record, and the bench lists every crossing of 0.9 V, interpolated between time points, with both levels after it. The counter drives nothing back into the converter, so a replay gives the counter the same inputs as a cosimulation would, at the exact crossing times. Its wrapper, benches/counter/counter_bench.sv, reads that list, makes the 1 MHz clock, receives the frames, and logs fout's edges, por, its own window ends and each frame. ``python3 -m measure.counter`` runs the cases of tests/cases/counter.csv, four at once, and splits each log at the releases of por. From the logged edges it builds the frame sequences that the handshake allows. A code holds the edges after the last load edge up to the third edge after its window end, saturated at 8191, and a window end whose request has not come back gives a zero. An fout edge within 1 ns of a window end, and a load edge less than 3 us before the next window end, may fall either way, and both readings are accepted. A frame that falls due within 14 us of the end of a run or of a por may be missing. Every other missing, extra or wrong code is a failure, as is a frame of other than 13 cycles or an unknown frame level. ngspice also counts fout's rising edges on its own time points while por is low. A pulse lost between ngspice and Icarus would drop out of the counter and the reference alike, so any difference from the edges that reached Icarus is a failure. The bench prints each case's codes, the expected codes and ``failures = N``. Known-answer tests in tests/test_counter.py feed the checker synthetic logs, among them a code one edge off, a missing, extra or short frame, two merged windows and an edge lost before Icarus, and each must fail.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Case
     - Input
     - Codes
   * - steady_20n
     - 20 nA
     - 44 41 41
   * - steady_200n
     - 200 nA
     - 411 407 407
   * - steady_2u
     - 2 uA
     - 3878 3875 3874
   * - overload_5u
     - 5 uA, above 8191 edges a window
     - 8191 8191 8191
   * - idle_20n
     - 20 nA, idle from 6.1 ms for three windows
     - 44 0 0 20 21 41
   * - idle_200n
     - 200 nA, idle from 6.1 ms for two windows
     - 411 0 198 208 407
   * - idle_2u
     - 2 uA, idle from 6.1 ms for two windows
     - 3878 0 1888 1987 3874
   * - idle_5u
     - 5 uA, idle from 6.1 ms for two windows
     - 8191 0 4356 4586 8191
   * - queue_after_zero_2u
     - 2 uA, idle from 6.1 ms to 1 us after the third window end
     - 3878 0 1888 3873, the zero and the late code back to back
   * - queue_after_late_2u
     - 2 uA, idle from 6.1 ms to 10 us before the third window end
     - 3878 1888 9 3874, the late code and the next code back to back
   * - reset_2u
     - 2 uA, por again from 6.1 ms for 20 us
     - 3878, then 3878 3875 after the second release

The first code after each release of por runs from the release to the third edge after the window end, so it is one to three edges longer than the steady codes, and 3 edges longer after the por pulse of reset_2u. The table is from ``signoff sim signoff/converter.toml counter --corner tt`` on commit b8f12aa, which printed failures = 0, unknown_outputs = 0 and model_step_error_pct = 0.1277 in 130 s of wall time. The same bench on commit a0b8999, with the card of the slower comparator, took 153 s of wall time and 7.7 minutes of user CPU (1.7 more in the kernel). The model runs here on the card that the model bench wrote at tt (benches/counter/converter_tt.spice) with the deck's 100 ns step and the simulator's default tolerances. Its step bound keeps its fout at 2 uA within 0.13% of what the same card gives at the model bench's settings, and the bench prints that figure as model_step_error_pct (row counter_model_step, at most 1%). Before the bound the model ran about 5% fast there on its old defaults, and 10.6% fast on the block-derived card (see Model repairs). The check compares each code with the model's own edges and does not depend on either. The codes differ by one or two from window to window at a steady input, which is the quantisation of a window against fout's phase.

The reset test, benches/counter/reset_test.sv in Icarus, starts por unknown, raises it at 100 ns and holds fout low through reset. After the release fout stays low for two and a half windows and then runs at 200 kHz for two windows. sdo and frame are watched from 5 ns after por rises, and ``unknown_outputs`` counts those that were ever X or Z. In scratch copies without the asynchronous clear of the count, of the shift register or of frame, one at a time, it printed unknown_outputs = 1 each time.

The planted fault tests/faults/unheld_request.patch toggles the request at every window end, acknowledged or not. In a scratch copy of commit 8451462 (``git archive``, the stand-in model copied to build/model, the patch applied with ``patch -p1``) ``python3 -m measure.counter`` printed failures = 15. idle_200n read 410 0 407 406, so the 198 and 209 of two windows merged, idle_20n lost a frame, and queue_after_zero_2u read 3831 0 5691. A one-stage synchroniser, tried the same way on the bench of commit c7ca574 and not planted, read 409 for the first window of steady_200n and idle_200n where 410 was expected.

``make counter`` compiles both benches with ``iverilog -g2012 -Wall`` and reads the counter with Yosys's read_slang. The bench compiles rtl/counter.sv into its own run folder, so a patched copy needs no build step. It needs build/model/converter.osdi and fails without it.

Counter flow
------------

``flow/run.sh`` takes rtl/counter.sv through the stock OpenROAD flow on sky130hd with ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish``, working in build/flow, and then times the routed counter with ``flow/sta.tcl``. Each timing run loads one Liberty corner, reads 6_final.odb, the flow's 6_final.spef and flow/constraint.sdc, propagates the clocks and derates every delay by 0.95 early and 1.05 late. It stops when the constraints leave an endpoint or a clock out, since a missing check would read as slack. The script prints route_violations and worst_slack_ns. route_violations adds the router's violations, the nets that break the antenna rule and the errors of Magic's full rule deck (``flow/drc.tcl``) on the merged GDS. worst_slack_ns is the least setup or hold slack at either corner. It exits non-zero when the flow or a timing run fails or a figure is missing. It is the command bench ``flow`` in signoff/fragments/flow.toml, so CI runs it once through signoff. ``make flow`` runs it alone and ``make flow-picture`` draws doc/layout/counter.png from the last run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Flow setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the counter is SystemVerilog
   * - GDS_FILES
     - the kit's sky130_fd_sc_hd.gds
     - see the failure below
   * - CORNERS
     - slow fast
     - the stock flow repairs only the corners it loads
   * - SLOW_LIB_FILES
     - ss_n40C_1v60
     - dfrtp_1 clock to output 0.604 ns, against 0.580 ns in ss_100C_1v60
   * - FAST_LIB_FILES
     - ff_n40C_1v95
     - dfrtp_1 clock to output 0.180 ns, against 0.192 ns in ff_100C_1v95
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair ends with margin over the two-corner estimate
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.6
     - room for hold buffers and the clock trees
   * - OR_SEED
     - 1
     - fixed seed for the detailed router
   * - NUM_CORES
     - nproc, at most 4
     - the machine is shared

The clock-to-output delays are the first entries of the cells' rise tables, at the smallest load and slew.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Constraint
     - Value
     - Reason
   * - clk
     - 1000 ns
     - the 1 MHz clock
   * - fout
     - 100 ns
     - fout stays below a few MHz
   * - Clock uncertainty
     - 0.1 ns
     - both clocks, setup and hold
   * - Derate
     - 0.95 early, 1.05 late
     - every cell and net
   * - sdo and frame
     - 200 ns before clk at most, held 0 ns after it, 10 fF
     - the gauge takes them on the same clock
   * - Drive of every input
     - buf_2
     - a small gate on the far side of each pin
   * - por
     - 10 ns from the pin, clock latency ignored, no hold check
     - asynchronous to both clocks
   * - Paths between clk and fout
     - 100 ns, clock latency ignored, no hold check
     - only synchronisers and a code held until its acknowledge cross

The results come from ``signoff sim signoff/converter.toml flow --corner tt`` on commit 3cb2b53, with rtl/counter.sv of the counter branch at dc29a08 copied into the worktree. Five earlier runs, four of them before the change of GDS_FILES, gave the same slacks, cells and router figures.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Result
     - Value
   * - Die
     - 92.685 um a side, 8,591 um2 (core 7,848 um2)
   * - Cells without taps and fillers
     - 297, of which 77 are registers
   * - Cell area and utilisation
     - 3,731 um2, 47.5%
   * - Router, antenna and Magic DRC violations
     - 0, 0, 0
   * - Setup slack at slow, fast
     - 7.418 ns, 9.191 ns
   * - Hold slack at slow, fast
     - 0.598 ns, 0.109 ns
   * - worst_slack_ns
     - 0.109 ns

The least setup slack at both corners is por's release to the fout-domain registers against its 10 ns bound. The least hold slack is from served_meta to served_sync, the second stage of the acknowledge's synchroniser, at fast. The flow's own last report, with both corners in one session, gave 7.418 ns and 0.107 ns. Both corners use the wiring RC of the platform's one OpenRCX rule set, so no RC corner is applied. No LVS of the routed counter was run. The netlist holds no conb_1 tie cell, so the npc.2 spacing trap does not arise.

Bench run times
---------------

Times are wall-clock seconds of one ``signoff sim`` run at tt on one ngspice thread, on this machine. They were measured on the first cut. Since then trtol = 1 made one deadtime deck take 1.6 times as long, and the extracted blocks add nodes, so they are low. The whole of CI took 248 minutes of CPU on commit 5f4ccbd.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - transfer
     - one deck, eight currents
     - 74
   * - deadtime
     - two temperatures
     - 45 (23 with both in parallel)
   * - gain
     - 30 mismatch samples
     - about 20 each
   * - drift
     - four points, each two decks
     - about 35 each
   * - leakage
     - one deck at 125 C
     - 30
   * - testmode
     - eleven short transients
     - 140
   * - supply
     - one transient
     - 10
   * - function
     - one transient
     - 28
   * - stability
     - operating point and AC
     - 1
   * - startup
     - one transient
     - 9
   * - timing_chain
     - one transient of the timing blocks alone
     - 140 (194 at ss_cold)
   * - flow
     - the stock OpenROAD flow on four threads, Magic DRC and two timing runs
     - 126
   * - counter
     - eleven model runs replayed into Icarus, four at once, and the reset test
     - 153 (461 of CPU), on commit a0b8999
   * - model
     - five block decks, three model runs, the transistors' two-point deck
     - 97 at ff_hot, 61 of them the transistors' deck (extracted core)

Bench repairs for findings 22 to 26
-----------------------------------

testmode feeds itest 1 uA and iin 2 uA. It runs the converter with tm high throughout, which gives the switch-gate width check of row test_pulse and the test-mode reset period, and with tm low throughout, which gives the normal-mode period. It also steps tm at ten phases around the third fall of pulse, and row test_mode_runt takes the shortest fout pulse of those runs.

The deck benches/retime.sp sweeps tm across the fall of the output mux's delayed clock, which is the edge where the select flip-flop samples tm. Its row test_mode_retime_runt runs it twice at each corner, once stepping tm down from test mode (tm_first = 1) and once up from normal mode (tm_first = 0). A reference run with tm stepping late finds the edge, the third delayed fall in test mode or the first in normal mode, both while half is high, and the lag of the tm pin behind the middle of its driver's 1 ns edge, which the 1 kOhm and the pin's load set. Then 21 runs step tm at -2 to +2 ns from the edge at the pin, in 0.2 ns steps. The post step reads the phase that each run actually gave, fails the bench unless the steps reach -1.9 and +1.9 ns and all go the same way, and takes the shortest fout pulse. The two sweeps were one bench with the ten phases until the CI time was cut. Split, each runs beside the others. ``signoff sim signoff/converter.toml retime --corner tt`` on commit 2898010 read 29.06 ns stepping up and 12.50 ns stepping down, with phases from -2.00 to +2.00 ns, in 5 minutes of wall time for the longer run.

Row test_mode_input takes the test-mode reset period over the normal one. With the select right it is 2 less the dead time's share, 1.93 to 1.94. A select that feeds the wrong input gives about 0.52, and one that feeds both gives 1, so the row's limits are 1.8 and 2. The planted bug tests/faults/inverted_select.patch inverts the select. In a copy of commit 627293f (``git archive``, build/layout and build/model copied, the patch applied with ``patch -p1``) ``signoff sim signoff/converter.toml testmode --corner tt --samples 0`` read 0.516 and missed the row, while test_pulse and test_mode_runt still passed. The patch is a fault of the converter's configuration, tied to row test_mode_input, and its run repeats the testmode deck at the three corners, 4.1 minutes at tt on commit 2898010.

timing_chain now runs the converter itself at 2 uA from an operating point, with no ideal switch, capacitor or ramp source. Its trip is held by a dip of comp_ref to 0.3 V for 120 ns in the first ramp, so that the ramp, reset to int_ref, stays above comp_ref. The post step fails the bench if trip is held less than 50 ns. Row one_pulse_per_trip counts the pulses from that trip up to the next one. The fast divider's output carries the mirror's exchange input, an output mux and 5 fF of wire, as half does in cells/converter.spice. The eight phases of a mux on an ideal test pulse were removed, since testmode now steps tm on the converter. The deck prints the period in place of a dead time, which assumed an ideal 2 pF capacitor.

por and tm come from a driver of 1 kOhm in every deck of benches/ and benches/blocks/, with the decks' 1 ns edges. The decks of benches/model/ and benches/counter/ and the model bench's 5 nA deck in measure/model.py belong to other work and were not changed.

A deck run that falls back to a transient operating point now fails. measure/deck.py holds one ``simulate`` for the command benches, which fails on an error line and on ngspice-45's "source stepping failed" and "Transient op started". The model bench and drift use it, and the counter's bench applies the same check to its log. Every plain deck has a post step that checks its run.log, ``python3 -m measure.post log`` where the deck prints its own figures. drift fails when the reference and the point print different mismatch probes. tests/test_deck.py checks each of these, among them a real ngspice run of a current source into a capacitor, which has no operating point.

Two tests that could not fail were removed or changed. The input-order tests of the least-squares fit went, because a least-squares fit does not see the order of its points. The supply test had a ripple with fout's period, so a mean over any whole ripple periods passed it. Its current now follows fout and differs during start-up and after the timed periods, so only the two whole periods that the post step takes read 80 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - test_mode_runt, shortest fout pulse, at least 5 ns
     - 12.49 ns
     - 17.84 ns
     - 7.66 ns
   * - shortest fout pulse of the sweep around the delayed clock
     - 12.49 ns
     - 17.84 ns
     - 7.66 ns
   * - tm steps reached, from the delayed clock's fall
     - -2.001 to 1.997 ns
     - -2.010 to 1.994 ns
     - -2.001 to 1.995 ns
   * - test_mode_input, period ratio, 1.8 to 2
     - 1.937
     - 1.944
     - 1.930
   * - test_pulse, width error, at most 5 ns
     - 0.30 ns
     - 0.66 ns
     - 0.22 ns
   * - one_pulse_per_trip, pulses, 2
     - 2
     - 2
     - 2
   * - trip held by the dip of comp_ref
     - 112.4 ns
     - 95.9 ns
     - 115.6 ns
   * - divider_short_pulses, misses, 0
     - 0
     - 0
     - 0
   * - trip to pulse
     - 0.57 ns
     - 0.85 ns
     - 0.45 ns
   * - retiming delay after the fall of pulse
     - 12.1 ns
     - 24.0 ns
     - 7.4 ns

The testmode figures come from ``signoff sim signoff/converter.toml testmode --corner C --samples 0`` at commit 35eb613, the timing_chain figures from ``signoff sim signoff/converter.toml timing_chain --corner C --samples 0`` at commit 627293f. testmode took 9.5 to 9.7 minutes at each corner and timing_chain 2.3 minutes.

In the sweep at tt the select changed at the sampled edge when tm reached the pin 0.2 ns or more before the delayed clock fell. Later steps left it for the next edge, after the end of the run 400 ns on. A falling tm at 0 ns still changed it at the sampled edge, with a gap 0.07 ns longer. The shortest pulse at each corner is the gap that leaving test mode while half is high leaves between the fall of pulse and the change of the select (output_mux under Circuit choices), and no step gave a shorter one.

The other decks whose por and tm now come through 1 kOhm, or which gained the log check, were run once at tt on the decks of commit 780c84e with ``signoff sim signoff/converter.toml BENCH --corner tt --samples 0`` and kept their rows: startup 4.97 us, supply 107.0 uA, function 0.300%, deadtime 32.4 and 36.7 ns at -40 and 125 C, model 0.317%, idle 4.18 Hz, stability 66.4 and 66.7 degrees at -40 C, and the block benches of the timing, front-end and input paths. drift ran with ``--samples 2`` and printed equal mismatch probes in both runs of each sample. transfer and leakage, and these decks at ss_cold and ff_hot, were not run.

Failures met while repairing the benches, none of them in the design:

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Bench
     - Failure
     - Fix
   * - testmode
     - In the first sweep every run stepped tm at the same time, 229 ns before the delayed clock, because vectors made with ``let`` live in the plot of one run and were gone after the next ``tran``.
     - Values that outlive a run are kept with ``set``. The post step now fails unless the steps reach 1.9 ns on both sides of the edge.
   * - testmode
     - Copies of the output mux for one run only, in an ``.if`` block, made ngspice evaluate the kit's RDL capacitor models and stop on their undefined parameters. Copies present in every run made the other runs five times slower.
     - One run of the whole converter for each step.
   * - timing_chain
     - A dip of comp_ref of 60 ns held trip 52 ns at tt, and one of 80 ns only 56 ns at ss_cold, because the comparator is slow this far below its common mode.
     - A dip of 120 ns, which holds trip 96 to 116 ns.
   * - timing_chain
     - At ff_hot the retiming delay read -466 ns, because the edge was taken from the pulse before the measured one.
     - Each edge of a measured pulse is looked for after that pulse's rise.

Model repairs
-------------

These notes cover findings 19 to 21 of the review and the counter bench's model step. Each figure names its run. The model bench runs are ``signoff sim -j 2 signoff/converter.toml model --corner C`` at commit 8341247, and their figures are under Verilog-A model.

The leakage was the zero-input intercept of the mirror's output through 5 and 20 nA, 997 pA at ff and 125 C by the review. The mirror is not linear there, so the intercept said nothing about what acts at 20 nA. The bench now holds sum at int_ref plus the OTA's offset, where the integrator holds it, and gives the model the mirror's excess over its line ratio at each of 5, 20 and 200 nA and 2 uA, the open switch's draw included. At ff and 125 C the excess at 20 nA reads 152.8 pA, 127.6 pA of it the switch's draw with the OTA's offset across its guard, and the excess at 5 nA reads 773.5 pA. The model then agrees with the transistors within 0.118% at 20 nA and 0.636% at 5 nA there.

The model carried tt defaults for every parameter, so an instance without a card ran silently at tt, and the counter bench did so. It now has no defaults (under Verilog-A model). The pin, typed in as 0.35 V behind 1 kOhm, reads 168 to 379 mV behind 88 to 129 kOhm across the corners and temperatures run. The hysteresis, typed in as 0.1% of the swing (0.5 mV), reads 1.38 to 1.95 mV. The comparator's delay at 0.1 V/us reads 9.8 to 16.6 ns against 8.8 to 11.0 ns at 1 V/us.

On the block-derived card the old model ran 10.6% fast at 2 uA with ngspice's default tolerances and a 100 ns step, in a deck of the counter bench's sources without the cosimulation (build/step, not committed). Other tolerances moved the error between 2 and 26% without converging, until reltol = 3e-5 or less with trtol = 1, or 1e-5 with trtol of 3 or less, at eight to eleven times the CPU. A probe of the states showed the cause. The trapezoidal rule rang on the ramp's stiff reset, whose time constant is 0.2 ns, and the ramp left some pulses at 0.61 or 0.36 of its swing. The model now bounds its step from the trip until the timer is clear and before the trip (under Verilog-A model). With that the same deck read 0.058% at 2 uA, and the counter bench prints 0.3885% with its cosimulation. The model's runs at the model bench's settings are unchanged by the bound to the printed digits (937,698 Hz at 2 uA on the tt card). The cost is the steps that the pulses now take. The counter bench took 17.3 minutes of wall time at two cases at once and 31 minutes of CPU, against 352 s and 15 minutes before. Holding the step to a quarter or a sixth of the dead time saved under 7% of the steps and read 0.18 and 0.67% in the deck, and leaving out the bound before the trip read 2.1%.

The transistors at 20 nA and 5 nA run one whole period of fout each, from the second to the third ramp, in benches/model/low.sp. In the deck's first runs with five ramps at tt, 85 and 125 C, that period matched the next one to within 1e-5, and to 1.2e-4 at 5 nA and 125 C. The deck takes about 19 s of the bench's run at each temperature, where five ramps took 40 s. Each model bench run takes 90 to 115 s of CPU at a point, against 75 to 97 s before, and ff_hot runs its 85 C point twice, once for its own temperature and once for the rows at 85 C.

The fault tests/faults/oneshot_timer_capacitor.patch is still caught. In a copy of commit 8341247 from ``git archive`` with the patch applied and ``make model layout``, ``signoff sim -j 2 signoff/converter.toml timing_oneshot`` missed oneshot_width at 18.44 to 20.23 ns over the three corners and its three crossing rows. The model bench on the same copy at tt read td 26.14 ns against 23.36 ns on the clean design, and the transistors' t_d 36.96 ns against 34.20 ns, and still agreed within 0.269%. ``signoff run --only faults`` was not run, since it also runs the counter bench twice with three cases at once.

Layout repairs of findings 15 to 18
-----------------------------------

layout/core.tcl now draws each matched row with a tied-off dummy finger at either end, in one guard ring round the group. The OTA's input pair has sixteen fingers between two dummies on tail, in one well and ring on tail. The OTA's sink mirror has four fingers between two dummies on vss, and the comparator's pair four fingers between two dummies on vss, each in one ring. Every other device keeps its own ring. The extracted netlists list the dummies as devices with all four terminals on tail or vss, which Netgen drops before matching, as it does the mirror's.

In the reset switch sum's tracks run between vss and int_ref in both inner channels, and int_ref gets a strap beside sum's. Both quiet tracks run past each end of sum's track, so gate_n no longer lies beside it. The extracted coupling from gate_n to sum fell from 2.02 fF to 0.47 fF, against 0.46 fF from gate_p. Row switch_injection in signoff/reset_switch.toml now holds front_switch's injection_fc to the plan's 2 fC at the three corners.

The comparator and the one-shot have explicit track tables, as the reset switch has, and explicit strap positions. The procs channels and transistors are gone. The drivers and the bias and tail devices are multi-finger devices with shared diffusion (the one-shot's pulse and drive inverters, the comparator's output inverter, tail and bias mirrors). The Schmitt stage's two series pairs are two-finger stacks that share their middle diffusion and their gate. The other logic stays as single devices. A stack whose fingers have different gates needs its gate contacts on both sides of the diffusion at L = 0.15 um, and a contact on the stubs' side leaves no met1 spacing for them. The script is 618 lines, against 619.

The one-shot's por inverter is turned over, so that por runs in the inner channels and its met3 strap is 15.5 um long rather than 68 um. Magic's antenna check read an effective ratio of 513 against 400 at the gate of xpor_n before and finds no violation on any block now. ``make layout`` runs it through layout/antenna.tcl on each written GDS and fails on any violation or on a block that it did not check.

Each figure below was run on the commit named, the Before column in a copy of commit e87a7d6 (``git archive`` under build/) with its own ``make model layout``.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 26

   * - Figure
     - Before
     - After
     - Run
   * - Comparator delay at 1 V/us
     - 9.87, 8.84, 10.87 ns
     - 10.00, 8.93, 11.00 ns
     - ``signoff sim signoff/converter.toml timing_comparator --corner C`` at tt, ss_cold and ff_hot, after on 164f0b4
   * - Comparator delay change from 0.1 to 1 V/us
     - 2.42, 7.72, 0.11 ns
     - 2.41, 7.78, 0.12 ns
     - the same runs
   * - Comparator hysteresis
     - 1.42, 1.38, 1.74 mV
     - 1.43, 1.39, 1.75 mV
     - the same runs
   * - One-shot width
     - 16.77, 17.64, 15.75 ns
     - 16.64, 17.59, 15.59 ns
     - ``signoff sim signoff/converter.toml timing_oneshot --corner C`` at tt, ss_cold and ff_hot, after on 878fc6d
   * - One-shot width at ss_cold, 125 C and 1.62 V
     - 18.61 ns
     - 18.50 ns
     - the ss_cold run
   * - One-shot width at ff_hot, 125 C and 1.62 V
     - 16.82 ns
     - 16.70 ns
     - the ff_hot run
   * - One-shot width at ff_hot and -40 C, no row
     - 15.22 ns
     - 15.07 ns
     - ``--corner ff_hot --at temp=-40``, after on 878fc6d
   * - Switch injection, injection_fc
     - 4.17, 3.22, 4.98 fC
     - 1.34, 0.68, 1.86 fC
     - ``signoff run signoff/reset_switch.toml``, tt, ss_cold and ff_hot, after on 5df2d2e
   * - OTA phase margin as a unity-gain buffer
     - 65.7 to 66.4 deg
     - 66.0 to 66.7 deg
     - ``signoff run signoff/integrator_ota.toml``, after on 5df2d2e
   * - t_d at 2 uA, tt, -40 and 125 C
     - 32.36, 36.66 ns
     - 32.33, 36.62 ns
     - ``signoff sim signoff/converter.toml deadtime --corner tt --samples 0``, after on 5df2d2e
   * - Whole converter at 200 nA against I/(2 C dV), tt
     - 0.300%
     - 0.564%
     - ``signoff sim signoff/converter.toml function --corner tt``, after on 5df2d2e
   * - t_d at 2 uA, tt and 125 C, 10 mismatch samples
     - 35.85 to 38.35 ns
     - 35.63 to 37.69 ns
     - before from the README's CI run of 1f4f7e7, after ``signoff sim -j 2 signoff/converter.toml deadtime --corner tt --samples 10 --at temp=125`` on 2673f10
   * - 20 nA against the line at 125 C, tt, 30 mismatch samples
     - 0.712 to 0.738%
     - 0.710 to 0.742%
     - before from the README's CI run of 1f4f7e7, after ``signoff sim -j 2 signoff/converter.toml leakage --corner tt --samples 30 --at temp=125`` on 2673f10

The comparator delay moves by 0.1 ns at each corner. The one-shot's pulse is 0.1 to 0.15 ns shorter, since the Schmitt stacks carry less junction on their inner nodes, and the timing node carries 9.54 fF against 9.58 fF. The function figure moves by the switch alone. The same copy of e87a7d6 with only the new reset_switch.gds read 0.561%. Each reset used to leave 3 to 5 fC on sum, which shortened every ramp by about 0.3% of C dV and hid part of the I t_d term at 200 nA. The fit takes the gain and t_d per corner, so the residual rows do not see it.

The failures met on the way were these.

- With more than one finger the kit's generator leaves the gate contacts apart, and below L = 0.26 um it puts every other contact on the far side of the diffusion, where the source and drain stubs run. The first multi-finger one-shot shorted pulse to vdd and vss. The script now asks for contacts on one side (min_allc 0) and joins them with bars of poly, li and met1.
- The first strap table of the one-shot put the vss strap 150 units from expired's. expired carried 3 fF more and the pulse at ss_cold, 125 C and 1.62 V read 18.68 ns against 18.75 ns. The vss strap moved away and the figure came back to 18.60 ns, and to 18.50 ns with the stacks.
- Magic's antenna check finds nothing on the cells that core.tcl still holds in memory, and without ``antennacheck debug`` it prints no violation, only marks it. layout/antenna.tcl therefore reads each GDS, runs with debug and counts the marks. Run on the GDS of commit e87a7d6 it reports the 513 at xpor_n.
- signoff 1.6c rejects a pending row keyed oneshot:antenna, since antenna is none of its checks. It accepts oneshot:drc:antenna but notes that nothing fails under it and that it should be removed. A row with a key of the project's own, such as layout_antenna, passes without a note.

Not run here: the converter's other benches on the redrawn core, the other corners of deadtime and function, and CI.

Run time of the converter benches
---------------------------------

A transfer run at tt and 85 C spent about 23 s on each of its eight points whatever the current, because nine in ten of its 10,900 time points fall within a few nanoseconds of each reset, where the comparator, one-shot, divider and mirror phases switch in steps of 1 to 10 ps. A run's cost is therefore its count of resets, and a larger step across the ramp saves little (the 20 nA point with a 1 us or 2.5 us bound in place of 250 ns took 5 to 7% less). Looser tolerances saved 25% at most (trtol 3, or reltol 3e-5), and were not taken, since they move every edge.

The settled periods of fout repeat within 1 ppm at every point of that run, and the first period after the settling one within 10 ppm. The posts of transfer, deadtime, gain, leakage, drift and the model bench now read one settled period after one settling period, and the decks stop at the third rising edge of fout with ngspice's ``stop when`` and ``resume``, so a run no longer carries the margin for a capacitor 15% high. On the transfer bench at tt, -40 and 85 C, the residual moved from 0.085447 and 0.092226% to 0.085404 and 0.092218%, gain and t_d were the same to five digits, and the CPU time fell by 42%. ngspice logs each stop as "Too many iterations without convergence" and "simulation interrupted", and the decks say so beside their loops.

The mismatch rows moved into a fragment that signoff reads right after the specification's rows, so their 53 sample runs start ahead of the block benches. The counter bench runs four of its cases at once, heaviest first, since its idle and overload cases at 5 uA take about 9 minutes each (``signoff sim signoff/converter.toml counter --corner tt`` on commit 4b5190c, 14 minutes with three at once in case order).

The first clean-clone CI run of the review repairs took 59 minutes of wall time and 302 minutes of user CPU, against 37 minutes and 248 minutes before them. The converter's rows took 33 minutes, with the new temperatures of the residual and margins, the test-mode bench's 42 steps around the retiming clock (about 10 minutes a corner, alone in one ngspice process) and the counter bench (9 to 11 minutes for its two cases at 5 uA). The planted faults then took 23 minutes, of which the inverted-select fault reruns the test-mode bench at all three corners and the unheld-request fault reruns the counter bench. Three changes followed, and no sample, point or corner was cut.

- The settled decks (transfer, twopoint and leakage, and with twopoint the drift and model benches) read the first period of fout after por, from its first rising edge to its second, and stop there. In ``signoff sim signoff/converter.toml BENCH --corner C`` runs of transfer at tt, -40 and 85 C, and of deadtime and leakage at ss_cold and ff_hot, on the decks of commit f9eab64, which ran two periods after the first edge, the first period matched the second within 18 ppm at every point. The transfer run at tt then took 2.5 minutes of CPU on commit 2898010 against 4.1, and its residuals moved from 0.085065 and 0.091854% to 0.085064 and 0.091881%.
- The counter bench replays the model's fout and por into Icarus (under Counter), 7.7 minutes of CPU against 31.
- The sweep around the retiming clock is the retime deck, whose six runs start after the specification's rows rather than inside one testmode run a corner. testmode takes 4.1 minutes at tt.

The clean-clone CI run of commit b0a8a79 took 35 minutes of wall time and 196 minutes of user CPU, so the aim of about 30 minutes is near but not met. The converter's rows took 23 minutes. The longest single runs were the testmode and retime decks, 5 to 7 minutes each, and the ten transfer samples of residual_mismatch at about 80 s each. The planted faults took 10 minutes, most of it the inverted-select fault's testmode runs at three corners, of which signoff started the third only when the first ended. The clean-clone CI run of commit b8f12aa, after the comparator of Dead time toward 30 ns, took 31 minutes of wall time and 169 minutes of user CPU.

The rows added with the OTA's copy, the comparator's threshold timing and the crossings of supply and process took the clean-clone CI run of commit 7daa377 to 38 minutes of wall time and 215 minutes of user CPU (5 of system time). Most of the rise was the test-mode and retime decks at ff, -40 C and 1.98 V (about 12 CPU-minutes) and the comparator deck, twice as long with its 0.01 V/us ramp and run at twice the points. Two changes followed, and no sample, point or corner was cut.

- The ten runs of the test-mode bench in which tm moves are a deck of their own, mode_change, with rows test_mode_runt and test_mode_runt_fast_cold. The testmode deck keeps the two runs with tm held, which give the width and the period ratio. The inverted-select fault, which reruns test_mode_input at three corners, fell from about 15 to 2 CPU-minutes, and the faults from 609 s to 154 s of wall time.
- The comparator deck runs at a 0.5 ns step rather than 0.1 ns. At ss_cold and -40 C and at ff_hot and 125 C the delays moved by at most 3 ps and the hysteresis by 0.3 uV, and each run took 7 s rather than 29 to 35 s (plain ngspice on the CI run's decks).

The clean-clone CI run of commit 7dfdae7 then took 30 minutes of wall time and 199 minutes of user CPU (5 of system time), with every worst figure of the table within 0.002 of the run of 7daa377. A later run of commit b0070b5, whose mode_change deck is a loop with byte-identical phase tables, gave the same values.csv in 33 minutes and 220 CPU-minutes, every bench about 10% slower, the unchanged ones too. On a machine of 2 cores that is near 110 minutes of the 120 that CI may take, so the next rows need their CPU time found elsewhere. The retime deck is the largest single cost (about 34 CPU-minutes), since each of its 21 runs per point repeats all that comes before its tm step, over 4 us of the converter when tm falls from test mode.

Dead time toward 30 ns
----------------------

A probe of one cycle at ss, 125 C, 1.62 V and 2 uA on the extracted core split t_d into the comparator 10.9 ns, trip to pulse 0.8 ns, the pulse 18.8 ns and the OTA's recovery after the switch opens. Three changes were tried against the budget of the plan's amendment (comparator 7 ns, pulse 12.5 ns, recovery 4 ns). The comparator went in. The shorter pulse and the boosted OTA did not, for the reasons below, so the stretch row on t_d stays missed.

The comparator's first stage was slow because the gates of its 1 um pfet loads and of the second stage's mirrors made up most of the capacitance on near and far. A probe of node crossings on the extracted block at ss_cold and 125 C put 7.27 of its 10.9 ns in the first stage, 2.81 ns in the second and 0.9 ns in the two inverters. The loads and mirrors are now 0.65 um long, the mirrors copy their loads three times rather than four, and the tail carries 22 uA rather than 16 uA. The first stage now takes 3.47 ns and the second 2.30 ns. The figures below are from ``signoff sim signoff/converter.toml timing_comparator --corner C`` on the extracted block of commit cede1f0.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Delay at 1 V/us
     - Change from 0.1 to 1 V/us
     - Hysteresis
     - Current
   * - tt, 27 C
     - 5.86 ns
     - 0.62 ns
     - 1.31 mV
     - 27.96 uA
   * - ss_cold, -40 C
     - 6.30 ns
     - 7.64 ns
     - 1.42 mV
     - 32.29 uA
   * - ss_cold, 125 C
     - 6.66 ns
     - 0.61 ns
     - 1.67 mV
     - 27.02 uA
   * - ff_hot, 85 C
     - 6.02 ns
     - 5.56 ns
     - 1.54 mV
     - 25.11 uA
   * - ff_hot, 125 C
     - 5.92 ns
     - 7.65 ns
     - 1.74 mV
     - 25.44 uA

The comparator draws 6.9 uA more than before at tt, and the converter's supply current at 2 uA is 114.04 uA against 106.85 uA (``signoff sim signoff/converter.toml supply --corner tt`` on commit cede1f0). The row comparator_delay is now at most 7 ns. In 10 mismatch samples at tt and 125 C, which no row runs, the random offset spread from -9 to beyond +3 mV, against -9.5 to +1.7 mV before. An offset moves the trip level and with it the gain, which the rows gain_mismatch and gain_drift_mismatch run.

``signoff sim signoff/converter.toml deadtime --corner C`` on commit cede1f0 gave these dead times.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - Change
     - 125 C before
   * - tt
     - 29.11 ns
     - 32.24 ns
     - 3.14 ns
     - 36.62 ns
   * - ss_cold
     - 31.37 ns
     - 34.34 ns
     - 2.97 ns
     - 38.41 ns
   * - ff_hot
     - 27.08 ns
     - 30.54 ns
     - 3.46 ns
     - 34.91 ns

The pulse is set by the reset, not by R_on C. The reset bench now drives the switch with the one-shot's own pulse after a real trip, and rows reset_settling (three corners at 125 C) and reset_settling_fast_low_supply (ff_hot, 125 C and 1.62 V) hold sum within 1 mV of int_ref at its end. In the clean-clone CI run of commit a8aea81 they read -0.07, -0.04 and 0.19 mV at tt, ss_cold and ff_hot at 125 C, and 0.08 mV at ff_hot, 125 C and 1.62 V, at the end of pulses of 17.1, 18.6, 15.9 and 16.8 ns. The same bench gives the OTA's recovery, the time from the fall of pulse until sum stays within 1 mV of where it settles, 10.05 to 10.34 ns. The open switch's outer gate sends 10.3 to 11.1 fC into int_ref at each turn-off (front_switch's int_ref_charge_fc in the reset switch's configuration, same run).

The attempts at the stretch row, each on a copy of the tree that was not kept, were these.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Change
     - Result
   * - 1
     - OTA with a second tail switched on by pulse, with sinks on the fold nodes taking half of the extra current, biased from an eighth-size copy.
     - At the end of a 10 ns pulse sum read 5.16 mV at ff, 125 C and 1.62 V and 4.75 mV at ss and 125 C, against 11.4 and 11.0 mV without the boost. Any boost of the OTA's DC transconductance moves the point where the reset settles by I (1/Gm - 1/Gm_boost), 2.7 mV at 2 uA for twice the tail, and the recovery grew to 12.9 ns. t_d at ss_cold and 125 C on the schematic rose from 26.67 to 27.94 ns. Not kept.
   * - 2
     - One-shot with its timer at 3.25 uA rather than 2 uA, wider Schmitt, latch and drivers, and an hvt last driver stage. The pulse was 10.27 to 12.30 ns over the rows' points and trip to pulse at most 0.88 ns.
     - t_d at ss_cold and 125 C fell to 32.70 ns with the old comparator, but the reset bench read 6.69 mV on sum at the end of the 11.43 ns pulse at ff, 125 C and 1.62 V, and reset_settling missed. A pulse long enough to settle there within 1 mV is about 15.5 ns, which saves little. Not kept.
   * - 3
     - The faster comparator above.
     - Kept. The worst t_d fell from 38.41 to 34.34 ns, and its change from -40 to 125 C from 4.2 to 4.4 ns to 3.0 to 3.5 ns.

The failures met on the way were these.

- Comparator pfets of 0.35 um gave a systematic offset from +2 mV at ss and -40 C to -3.5 mV at ff and 125 C through the second stage's unequal drain voltages, which the slow ramp turned into up to 36 ns of delay change. They are 0.65 um long, and xm10 is 1.5% wider than xm7.
- The comparator's longer and shorter devices moved, and three fixed straps of proc comparator landed 9 to 86 units from their own net's vias, leaving met2 notches under 0.14 um. Each strap now sits on its vias or at least 97 units from them.
- Extra sinks on the OTA's self-biased mirror gate could not follow a boosted tail at the rise of pulse, since only pcas1's 9 uA charges that gate. The fold nodes rose to 0.5 V. The sinks were then biased from a fixed copy of the boost tail.
- A boost tail switched at its source ran on for about 1.5 ns after pulse fell from its floating source node, and sum undershot by 20 mV. It was then switched at its drain.
- A boost that holds a sampled copy of sum on one gate was tried to avoid the shift of the settled point. The slice's own gate kicked the held node by 120 mV, and by 40 mV with 1.2 pF holding it. Not pursued.
- Raising the one-shot's timer current alone spread the width from 11.06 to 13.49 ns, since the drawn wiring on its small Schmitt, inverter and latch devices cost 1.8 ns at ss_cold. Widening those stages brought the ratio to 1.20.
- The clean-clone CI run of commit a8aea81 failed row model_agreement_hot at ff_hot and 125 C, where the model would not start. The comparator bench times its delays from the ramp's crossing of comp_ref, and with the new comparator's offset of -1.1 mV the delay at 0.1 V/us read -1.7 ns, whose logarithm the model takes. The model's swing already holds that offset, so the delays counted it twice. The model bench now times them from the comparator's own threshold, 5.8 to 7.0 ns at 1 V/us and 8.0 to 9.3 ns at 0.1 V/us over the model bench's runs, and fails on one that is not positive.
- A 64 um standard pfet in the one-shot's last driver stage leaked about 80 nA/um with pulse low at ff, 125 C and 1.62 V. An hvt device brought the block's idle current to 2.47 uA.

The paragraph that stood here said that the recovery after the switch opens was not the OTA's and named the switch's outer gate as the next lead. That was wrong. The OTA sources the input current through the switch during reset and through the capacitor while integrating, so sum sits I/Gm below int_ref in both phases. Every ramp then climbs I/Gm further than comp_ref less int_ref, and the fit reads C/Gm as dead time. One cycle of the extracted core of commit 7e3c5f9 at 2 uA, with the ramp fitted as a line between 0.5 and 0.8 V, gave these parts of t_d.

.. list-table::
   :header-rows: 1

   * - Point, 2 uA
     - Comparator
     - Trip to pulse
     - Pulse
     - Recovery
     - Sum below int_ref while integrating
   * - tt, -40 C, 1.8 V
     - 5.41 ns
     - 0.53 ns
     - 16.65 ns
     - 5.85 ns
     - 5.36 mV
   * - tt, 27 C, 1.8 V
     - 5.88 ns
     - 0.54 ns
     - 16.81 ns
     - 6.20 ns
     - 6.02 mV
   * - tt, 125 C, 1.8 V
     - 6.26 ns
     - 0.55 ns
     - 17.13 ns
     - 7.43 ns
     - 6.84 mV
   * - ss, -40 C, 1.62 V
     - 6.56 ns
     - 0.80 ns
     - 17.81 ns
     - 7.01 ns
     - 5.15 mV
   * - ss, 125 C, 1.62 V
     - 6.67 ns
     - 0.76 ns
     - 18.67 ns
     - 7.81 ns
     - 6.51 mV
   * - ff, 125 C, 1.98 V
     - 6.01 ns
     - 0.43 ns
     - 15.91 ns
     - 7.50 ns
     - 7.31 mV

The recovery runs from the fall of pulse to the next line's crossing of 0.4 V. I/Gm over the ramp's slope is 6.0 to 7.3 ns of it, so the outer gate could reach only the 0.2 to 1 ns that remain. Gm falls when hot, so C/Gm also carried about 1.5 ns of t_d's change from -40 to 125 C. Attempt 1 above failed for the same reason, since a tail boosted during the pulse alone moves the reset level against the integration level by I (1/Gm - 1/Gm_boost).

Two ways to take I/Gm out of sum's level were weighed. More transconductance per current can only divide it. The present pair at three times its width (W = 480 um a side) gave 0.387 mS against 0.346 mS and 64.8 degrees of margin against 74.3 in front_ota on the schematic at tt (``signoff sim signoff/converter.toml front_ota --corner tt --schematic`` on a scratch copy of commit e5fbe2b), so a deeper weak inversion buys little. A recycling folded cascode with a mirror ratio of 3 doubles Gm at best, by analysis, which leaves about 3.3 mV at ss, 125 C and 2 uA against the 2 mV of row sum_level_with_current. It was not simulated. A copy of the input current that feeds the output current through the first fold node removes I/Gm up to the copy's error, costs only the copy's own current, and leaves the small-signal loop as it was. It was taken.

The copy's size was set on the extracted core of commit 7e3c5f9 with the copy added to the reset bench's deck at fold1, in operating-point runs with the switch held closed by por. The copy's ratio is its current over the input at 2 uA, and the level shift is sum at 20 nA less sum at 2 uA.

.. list-table::
   :header-rows: 1

   * - Copy
     - Ratio at 2 uA
     - Level shift at tt, -40 / 27 / 125 C
     - ss, -40 / 125 C
     - ff, -40 / 125 C
   * - none
     - 0
     - 4.93 / 5.52 / 6.25 mV
     - 4.76 / 5.96 mV
     - 5.12 / 6.64 mV
   * - W = 10.5 um
     - 0.95 to 0.99
     - 0.93 / 1.05 / 1.32 mV
     - 0.85 / 1.14 mV
     - 1.03 / 1.59 mV
   * - W = 12.5 um
     - 1.14 to 1.17
     - 0.13 / 0.16 / 0.35 mV
     - 0.07 / 0.19 mV
     - 0.22 / 0.59 mV

A copy of the input alone left 0.85 to 1.6 mV. out sources the current through the output cascode, whose branch then carries it less, so fold2 rises about 11 mV at 2 uA whatever feeds the pair, and the sinks (L = 0.8 um, 0.26 V on their drains) draw about 0.35 uA more, as the level left and Gm give it. Their length sets the pole of the self-biased mirror's gate, so the copy is made larger instead. While integrating, out also charges its own node at the ramp's slope. In front_reset with W = 12.5 um drawn, sum's level while integrating at 2 uA still lay 1.16 mV below its level at 20 nA at tt and 125 C, and 1.40 mV at ff and 125 C, so the copy was drawn at W = 14 um (two fingers of 7 um), 1.3 times the input. sum_level_with_current then read 0.26 and -0.05 mV at tt, 125 and -40 C, and 0.49 and 0.03 mV at ff_hot (``signoff sim signoff/converter.toml front_reset --corner C`` on the tree of commit d04743d). The copy adds no supply current, since the self-biased sinks carry its current less. Row supply_current read 114.13 uA at tt in the clean-clone CI run of commit 7dfdae7, against 114.04 uA in that of b8f12aa. front_ota runs the OTA alone with the copy off.

With the copy, ``signoff sim signoff/converter.toml deadtime --corner C --samples 0`` on commit d04743d gave these dead times. The stretch row (30 ns) is met at every corner and temperature, and t_d's change from -40 to 125 C is half what it was.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - Change
     - 125 C before
     - Change before
   * - tt
     - 23.59 ns
     - 25.33 ns
     - 1.74 ns
     - 32.24 ns
     - 3.14 ns
   * - ss_cold
     - 25.30 ns
     - 26.70 ns
     - 1.40 ns
     - 34.34 ns
     - 2.97 ns
   * - ff_hot
     - 21.99 ns
     - 24.27 ns
     - 2.28 ns
     - 30.54 ns
     - 3.46 ns

The pulse was not shortened. The copy moves the level at which the reset settles but not the speed of the unity-gain reset, and sum at the end of today's pulse is within 0.41 mV of int_ref at its worst point (front_reset at ff_hot, -40 C and 1.98 V), so a shorter pulse would again need a faster reset.

The failures met on the way were these.

- The first copy drew from fold2, the output side's fold node. The output cascode then carried more current, out sank rather than sourced it, and sum fell to 11.1 mV below int_ref at tt, 125 C and 2 uA, against 6.0 mV without the copy. The copy draws from fold1, where the self-biased mirror passes it to both sinks.
- The model bench's OTA deck gave the OTA's input step for 2 uA of output with the copy at 2 uA in both of its sweeps, so it measured the pair's Gm alone and the model's OTA share stayed at 5.7 ns, with model_agreement at 1.10% at tt. The deck now takes the zero-output input with the copy off and the 2 uA input with the copy at 2 uA, and the share reads -0.45 ns at tt. The model then agrees within 0.063% there.

Comparator delays from the threshold
------------------------------------

comparator_delay_change timed both of its ramps from comp_ref, so a static offset read as about 9 ns of delay change per mV. An offset, and any delay that goes as 1/slope, is gain to the converter, which the fit removes, and only what a + b/slope leaves bends the transfer. The comparator bench now times every delay from the rising threshold found on its 0.01 V/us triangle, adds a 0.01 V/us ramp from 0.87 V (the 20 nA slope), and runs every ramp to 0.92 or 0.93 V, at least 20 mV past comp_ref. The threshold and the crossings are read on the source side of the bench's 1 kOhm, since the comparator kicks the ramp node back by about 30 uV at its trip, 2.85 ns on a 0.01 V/us ramp. The 0.01 V/us ramp's own delay reads zero, because the threshold found at that slope holds it, and what that takes out of the other delays goes as 1/slope. The model bench takes the delays as printed, so the offset counts once, in the model's swing.

The leftover is fitted by least squares with each delay weighed against its ramp's half period (0.5 V over the slope), as the converter's fit weighs each reading, and row comparator_delay_leftover holds it, as a share of that half period, to the 0.25% that the residual's budget gives to delay change with slope. ``signoff sim signoff/converter.toml timing_comparator --corner C`` on commit dde5f4d gave these figures on the extracted comparator. The unweighted leftover is printed beside it.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Delay at 1 V/us
     - Delay at 0.1 V/us
     - Change
     - Leftover, share of the half period
     - Leftover, unweighted
   * - tt, -40 C
     - 5.50 ns
     - 7.02 ns
     - 1.52 ns
     - 0.022%
     - 1.10 ns
   * - tt, 125 C
     - 6.90 ns
     - 8.57 ns
     - 1.67 ns
     - 0.025%
     - 1.25 ns
   * - ss_cold, -40 C
     - 5.84 ns
     - 8.98 ns
     - 3.14 ns
     - 0.040%
     - 2.00 ns
   * - ss_cold, 125 C
     - 6.82 ns
     - 8.52 ns
     - 1.70 ns
     - 0.025%
     - 1.27 ns
   * - ff_hot, -40 C
     - 5.62 ns
     - 7.00 ns
     - 1.38 ns
     - 0.021%
     - 1.03 ns
   * - ff_hot, 125 C
     - 7.03 ns
     - 8.99 ns
     - 1.95 ns
     - 0.028%
     - 1.41 ns

Over 10 mismatch samples at tt and 125 C the weighted leftover read 0.023 to 0.026% in the same runs. The comparator is slower near balance, so the delay at 0.1 V/us is 1.4 to 3.1 ns longer than at 1 V/us even from its own threshold.

The 1.5% trim of xm10 is gone. Over the same 10 samples at tt and 125 C (``signoff sim signoff/converter.toml timing_comparator --corner tt --samples 10 --at temp=125``, with the trim on the tree of commit a7d9a19 and without it on fcd75f3), the trim moved every sample's offset by 0.24 to 0.27 mV against a spread of -9.0 to +5.9 mV, and the unweighted leftover by at most 0.004 ns. The figure timed from comp_ref swung from 0.3 to 80 ns over those samples from their offsets alone. The comparator's own row comparator_delay, now from the threshold, reads 6.15, 5.84 and 6.90 ns at tt, ss_cold and ff_hot (fcd75f3) against 7 ns.

The failure met on the way was this.

- The row first held the unweighted leftover to 1.3 ns, 0.25% of the 530 ns half period at 2 uA, and missed it at 2.00 ns at ss_cold and -40 C, 1.42 ns at ff_hot and 125 C and in 2 of 10 samples (1.31 and 1.32 ns) on commit fcd75f3. An unweighted fit spreads the leftover evenly in nanoseconds, and the limit charged the 0.1 and 0.01 V/us ramps with the half period of 2 uA, where theirs are 10 and 100 times longer. The row now holds the leftover as the converter's fit sees it, in % of reading, with the same 0.25% budget. The schematic comparator gave 1.06 ns unweighted at ss_cold and -40 C, so the drawn wiring on near and far about doubles it. On the schematic, cross-coupled loads at 0.85 of the diodes' width gave 0.89 ns there (a scratch run outside the project's benches), which is the lever if the leftover must shrink.

Crossings of process, supply and temperature
--------------------------------------------

Each process corner runs one supply and temperature, so ff never ran cold at 1.98 V and ss never at 1.98 V. Project rows now run the one-shot's width, both runt rows and reset settling at ff, -40 C and 1.98 V, and the residual at ss with 1.98 V and at ff with 1.62 V, each at -40 and 85 C. drift prints t_d at its reference and at each of its points, and rows dead_time_supply and dead_time_supply_stretch hold it there. The first runs, with ``signoff sim signoff/converter.toml BENCH --corner C --at ...`` on commit 5e9604f before the OTA's copy, gave these figures. The CI run in the README gives every row on the final tree.

.. list-table::
   :header-rows: 1

   * - Bench and point
     - Figure
     - Before, at the corner's own point
   * - timing_oneshot, ff, -40 C, 1.98 V
     - 15.074 ns
     - 15.594 ns at ff, 85 C
   * - front_reset, ff, -40 C, 1.98 V
     - -0.41 mV at the end of a 15.27 ns pulse
     - 0.187 mV at ff, 125 C
   * - testmode, ff, -40 C, 1.98 V
     - 6.661 ns
     - 7.667 ns at ff, 85 C
   * - retime, ff, -40 C, 1.98 V, tm rising first
     - 6.661 ns
     - 7.667 ns at ff, 85 C
   * - transfer, ss, 1.98 V, -40 and 85 C
     - 0.073 and 0.084%
     -
   * - transfer, ff, 1.62 V, -40 and 85 C
     - 0.087 and 0.088%
     -

The one-shot at ff, -40 C and 1.98 V is 0.5% over its 15 ns floor, the tightest figure of these rows. The new rows cost about 17.5 CPU-minutes in CI, most of it the test-mode and retime decks.

Model between its points
------------------------

The model took the mirror's excess at 5, 20 and 200 nA and 2 uA and joined the points by straight lines in log current. At ff and 125 C the excess is 773.5 pA at 5 nA and 152.8 pA at 20 nA, of which 127.6 pA is the open switch's draw, so the line gave 463 pA at 10 nA where the mirror's part, a power of -2.34 between the points, gives about 255 pA. The model now takes the switch's draw, referred to the input, as a parameter of its own (switch_draw) and holds it at every current. The mirror's part follows a power law between neighbouring points where both have the same sign and a straight line in log current where the sign changes, and is held at its end values outside 5 nA to 2 uA. The model bench runs the transistors at 10 and 60 nA as well, and rows model_agreement_hot_10n and model_agreement_hot_60n hold the model to them at 125 C at every corner. At ff_hot and 125 C the model read +1.938% at 10 nA with the old interpolation (commit 02272e7) and -0.087% with the new one (commit 5ca7e8d). At 60 nA, where the mirror's part changes sign between 20 and 200 nA, it read 0.261% with either. The two extra points add about 16 s of CPU to each model bench run.

In the clean-clone CI run of commit 7daa377 the model read 1.02% at 10 nA at ss_cold and 125 C, against 0.06 and 0.07% at tt and ff_hot. There the mirror's part is +247 pA at 5 nA and -0.85 pA at 20 nA, so the sign changes and the straight line in log current takes over. That gives the mirror's part 123 pA at 10 nA, about 1% of the input, which is the size of the error. The row holds (2%). A fit of the mirror's part as a power law plus a term in I through three points would follow it, and was not tried.

The whole converter drawn
-------------------------

input_select, bias, divider and output_mux are drawn by layout/core.tcl like the core, each with its own configuration and row. The top cell, converter, places all ten blocks and draws the wires between them, and every converter bench simulates its flat extraction. The rows and the whole's figures are those of the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - tt, ss_cold, ff_hot (``signoff run`` of its configuration on the block's branch)
   * - input_select
     - select_off_leakage, at 125 C
     - 20 pA
     - 15.11, 15.44, 14.83 pA
   * - bias
     - bias_copy_error, -40 and 125 C
     - 2%
     - at most 1.01, 1.05, 0.97%
   * - divider
     - divider_toggles, 5 ns clock pulses
     - 0 misses
     - 0, 0, 0
   * - output_mux
     - output_skew into 1 pF
     - 1 ns
     - 0.087, 0.172, 0.016 ns

Floorplan. The mirror sits above the OTA with its output track over the OTA's input, the capacitor right of the OTA level with its top, and the reset switch, turned over, above the capacitor, so that the compensation plate and the integrating plate face each other across 6 um. The comparator and the one-shot follow to the right, then a channel of 9 um for pulse, por and tm, and the divider above the mux at the output side. The select is left of the mirror, joined to its input by 5 um of met2, and the bias block lies under the OTA with comp_bias and shot_bias along the bottom in met3 between vss lines. sum and ramp stay on met3 and met4 near the integrator, and ramp reaches the switch over its plate in met5. pulse, half and trip run in met5 above the timing blocks and the switch's right half, and none of them runs beside or crosses sum or ramp. vss tracks in met4 lie on both sides of sum's run down from the mirror and along the OTA's top. Supplies are met5 straps over the rows at the heights of the blocks' met3 supply straps, with spines at both sides. The whole is 322.1 by 208.7 um.

sum's top-level wire is 69 um, 33 um down from the mirror's output track to the OTA's input, 26 um along the OTA's top to the capacitor and 7 um up to the switch's plate, against the plan's 30 um. The mirror's output track lies 32 um inside the mirror from its lower edge and 20 um from its sides, and the OTA's input track ends 14 um inside the OTA, so no placement of these blocks as drawn brings the two within 30 um. Three placements were weighed by their coordinates and none drawn but this one: the mirror beside the OTA with both tracks level (about 36 um between them alone), the capacitor turned between the mirror and the OTA (33 um from the mirror), and this one. Meeting the target needs the mirror redrawn with its output at an edge, which was not done. The figure stays in signoff/pending.

Failures met in the top cell, each found by Magic's DRC or by LVS of the whole, and fixed:

- The first ramp wire started from the OTA's output track where its last via is, not at its strap, and ran in met3 across the OTA's eleven straps, shorting them to ramp. LVS of the whole showed ncas, pcas, tail and mirror missing. A track's ends now include its strap.
- The capacitor's met4 plate reaches its top edge only by a 0.5 um neck, so sum's wire along the edge missed it and the integrating capacitor floated. The wire now goes down into the plate.
- Via pads of 0.45 um met3 broke the minimum area, the comparator's output via stood 0.27 um from its own strap, and the divider's output via crowded its strap's via, so pads are 0.5 um and those nets are taken from their straps. A via on the mux's vss strap met its delay capacitor, so vss is taken from its track.
- With the half-capacitor fault the comparator and the one-shot, placed from the capacitor's right edge, moved under the switch and shorted vdd to vss. The one-shot is now placed clear of the switch as well.
- The drawn select made the inverted-select fault, which patched only the schematic, a layout that no longer matched, so the fault now swaps the drawn gates too.
- A tm step 2 ns before the retiming edge delayed the mux's delayed clock by 0.30 ns, through tm's wire beside the mux's delay capacitor and the mux's own tm track under the capacitor's met4 bar. A vss guard and tm brought in over the capacitor in met5 onto its strap cut it to 0.13 ns. The rest comes through the master latch that follows tm, so the retime deck now sweeps 23 steps over 2.2 ns each side, since its post asks each side to reach 1.9 ns.

The helpers that drew the blocks met these, each fixed on its branch: the select's park load as two narrow fingers parked the unused pin 9 mV high, so it is one finger; Magic exits 0 after a script error and left old GDS in place, so make layout now removes them first; repeated unit names crashed Magic, so bias names its units once; a strap's via pad 0.07 um from a via of its own net left a met2 notch, in the mux and at the divider's output, so straps stand 0.5 um from their vias; and a strap moved onto a shared track height shorted master_out to por in the mux, which LVS found. On the extracted mux the delayed clock falls about 21% later than on the schematic (14.9 against 12.3 ns at tt), from about 6.7 fF on its slow node.

Magic's netlist of the whole gives a transistor whose source and drain are one net the net's whole diffusion as its source area, while the net's other transistors keep their own. In the reset switch that transistor is sum's dummy, so the mirror's 53 um2 of drains on sum were counted twice, and the transistors at 125 C read 12.96, 12.91 and 13.09% at 20 nA against 5% (row low_end_hot, in a clean-clone CI run of commit 40197d9). With that one source set to its drain's area the deck read 0.288% at tt, and the gain drift's t_d at tt, 125 C and 1.62 V fell from 33.1 to 26.0 ns. make layout now writes build/extracted/converter_counted.spice from signoff's extraction by layout/junctions.py, which gives each such source its drain's area where it is larger, and the converter's configuration names it as the whole's extracted netlist. signoff matches it against the schematic and its capacitance against Magic's. The block configurations and converter_top keep Magic's netlist, where no signal net carries such a transistor.

t_d at 2 uA on the core alone (six drawn blocks, estimated wires, ``signoff sim signoff/converter.toml deadtime`` on commit 5464757) and on the whole (the CI run in the README):

.. list-table::
   :header-rows: 1

   * - Point
     - Core
     - Whole
   * - tt, -40 C
     - 23.60 ns
     - 23.96 ns
   * - tt, 125 C
     - 25.33 ns
     - 25.52 ns
   * - ss_cold, -40 C
     - 25.31 ns
     - 25.76 ns
   * - ss_cold, 125 C
     - 26.71 ns
     - 26.94 ns
   * - ff_hot, -40 C
     - 21.99 ns
     - 22.33 ns
   * - ff_hot, 125 C
     - 24.28 ns
     - 24.47 ns

The residual on the core read 0.084 to 0.100% over the three corners at -40 and 85 C in the CI run of commit 7dfdae7, and on the whole 0.082 to 0.100%. The crossings (slow and cold, fast and hot at 1.62 V, passives against transistors) were not run on the whole in this change.

The test pad in the retime and mode-change decks now carries 2 uA like the input, which takes about 1.5 us off each lead-in to the third pulse in test mode, and each mode-change run ends 1.5 us after that pulse, past the select's change and the next toggle of half. At tt on the whole the mode-change deck read the same 16.504 ns with and without the changes.

Commits named in these notes
----------------------------

Commits 164f0b4, 2673f10, 35eb613, 4b5190c, 5df2d2e, 627293f, 780c84e, 8341247, 878fc6d and e87a7d6, named from Verilog-A model on, were made during the review repairs on a machine that was shut down before they landed. Their changes landed together as commits 5d45023 to f9eab64. A run named with one of them was not repeated on the landed commits unless a later run is named beside it. The clean-clone CI run of commit b0a8a79, whose table is in the README, gives every row's figure on the landed tree.

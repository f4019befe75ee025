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
     - Swapped self-cascode of nfet_01v8_lvt devices. The lower pair (W/L = 20/9) trades places between the two midpoints through four nfet_01v8 switches (W/L = 4/0.15) on non-overlapping phases made inside the block from the divider's state. The upper pair (W/L = 200/2) stays on the input and output sides.
     - One fout period holds a ramp with each lower device on the output side, so the period averages their mismatch and only its square remains: the ratio sigma over a period is 0.031% at 20 nA against 1.2% for either phase. The exchange falls while the reset switch holds sum. The midpoints sit near UT ln 46, so no cascode bias is needed, and W/L = 2.2 keeps the input pin between 0.17 V and 0.55 V.
   * - integrator_ota
     - PMOS-input folded cascode with a pfet_01v8_lvt input pair, its body tied to the tail, and no tail cascode.
     - A pfet_01v8 pair needs 1.13 to 1.26 V of source-gate voltage at ss and -40 C, which leaves no headroom for the tail above a 0.4 V input.
   * - reset_switch
     - Two lvt transmission gates in series, the midpoint clamped to int_ref while open, half-size dummies on sum, and a 650 fF MIM capacitor from sum to vss.
     - The capacitor compensates the OTA in reset. Placed on sum rather than on ramp, the shorted node lands near int_ref when the switch closes. It sits in this block because the loop is broken at the OTA's inverting input for the stability bench, and there it stays in the measured loop.
   * - comparator
     - nfet_01v8_lvt pair on a 16 uA tail with diode loads and cross-coupled loads at 0.7 of their width, a second stage that mirrors each load twice, and an inverter after it. 1 uA of positive feedback acts once the output starts to rise.
     - The cross-coupled loads cancel most of the diodes' conductance and raise the first stage's gain about three times, so a 0.1 V/us ramp needs little more overdrive than a 1 V/us ramp. Above a ratio of 1 the stage would latch and move the rising threshold. The second stage draws no current while the output is low, so the faster comparator takes 20 to 26 uA against the first cut's 27 to 30 uA (timing_comparator, tt, ss_cold and ff_hot).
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
     - Upper devices kept at 200/2.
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
   * - testmode bench
     - The first fout pulse after por lasts until the retimed select changes, 27.6 ns at tt, and was read as a width error of 12 ns.
     - The width is compared from the second switch pulse on. The first pulse is the entry into test mode, which the runt row covers.
   * - integrator_cap layout
     - The kit's generator draws a MIM capacitor of at most 30 um a side, and the single 31.47 um device of the schematic came out as 30 um, so LVS failed on its area.
     - Four units of one column, which the generator joins on both plates. Units side by side in a row were left unjoined.
   * - integrator_cap layout
     - The drawn column adds 86 fF of met3 to met4 overlap between the plates, and the extracted capacitor read 2.09 pF at tt with 15.66 um units.
     - Units of 15.3 um, after which the extracted capacitor reads 2.000 pF at tt, 2.246 pF at ss_cold and 1.769 pF at ff_hot (signoff/integrator_cap.toml).
   * - layout script
     - Transistor rows placed at their bounds overlapped by the guard ring's well margin, and the pfet and nfet stubs of one channel met where their columns lined up, shorting sum to mid.
     - Each device starts where the last one's bounds end, and the nfet and pfet sources and drains go to tracks of their own channels, joined by met3 straps.

Timing path
-----------

The comparator and the one-shot were run alone at the three corners with ``signoff sim signoff/converter.toml BENCH``, which also runs the one-shot's rows at the two crossings. Both blocks are drawn, and signoff/comparator.toml and signoff/oneshot.toml sign them off alone. The one-shot figures come from its extracted netlist, which every converter bench now uses. The comparator figures come from the schematic except where the table says extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - Comparator delay at 1 V/us
     - 4.9 to 5.4 ns
     - timing_comparator, tt, ss_cold, ff_hot
   * - Comparator delay at 1 V/us, extracted
     - 10.2 to 11.7 ns
     - signoff/comparator.toml, tt, ss_cold, ff_hot
   * - Comparator delay change from 0.1 to 1 V/us
     - 1.5, 7.0 and 2.0 ns
     - timing_comparator, tt, ss_cold, ff_hot
   * - Comparator release after a fast pull-down
     - 1.6 to 2.0 ns
     - timing_comparator, tt, ss_cold, ff_hot
   * - Comparator hysteresis
     - 1.2, 1.2 and 1.5 mV
     - timing_comparator, tt, ss_cold, ff_hot
   * - One-shot width, extracted
     - 16.9, 17.8 and 15.9 ns
     - timing_oneshot, tt, ss_cold, ff_hot
   * - One-shot width at the crossings, extracted
     - 17.0 ns and 17.0 ns
     - timing_oneshot, ss_cold at 1.98 V, ff_hot at 125 C and 1.62 V
   * - Trip to pulse, extracted one-shot
     - 0.68 ns
     - timing_chain, tt
   * - Dead time t_d at 2 uA
     - 38.9 and 45.7 ns (tt), 41.5 and 48.6 ns (ss_cold), 36.6 and 43.2 ns (ff_hot), at -40 and 125 C
     - deadtime, without mismatch samples
   * - Dead time at 2 uA and 125 C under mismatch
     - 44.4 to 46.4 ns
     - deadtime, tt, 10 samples
   * - Supply current at 2 uA
     - 68.3 uA
     - supply, tt

The first cut gave 52.1 ns at tt and 125 C (deadtime), with a comparator of 14.0 ns at 1 V/us. signoff/converter.toml still simulates the schematic comparator. With the extracted one added through a configuration outside the project, t_d was 54.4 ns at ss_cold and 125 C (deadtime, without mismatch samples), under the 60 ns limit but over the 50 ns that the schematic is held to.

Block targets not met yet
-------------------------

The following figures come from the block benches and are listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Target
     - Measured (bench, corner)
   * - OTA open-loop gain at 125 C, output at 0.4 V
     - 70 dB
     - 51.5 dB (front_ota, ff at 125 C)
   * - Input mirror ratio change over a period, 20 nA to 2 uA, output at 0.4 V
     - 0.3%
     - 0.57% (input_mirror, ff at 125 C), 0.16 to 0.18% at tt, ss_cold and ff_hot
   * - Switch on-resistance from 0.4 to 0.9 V at ss_cold
     - 750 Ohm
     - 3.6 kOhm at 0.9 V, 322 to 402 Ohm near 0.43 V where the shorted node lands (front_switch)
   * - Switch charge injection
     - 2 fC
     - 2.16 fC (front_switch, ff_hot)
   * - Comparator delay change from 0.1 to 1 V/us, extracted
     - 10 ns
     - 11.9 ns at ss_cold, 6.4 ns at tt and 4.0 ns at ff_hot (timing_comparator in signoff/comparator.toml). At ss_cold the slow ramp needs 22.2 ns against 12.0 ns on the schematic. Widening the extracted netlist's first and second stages 1.5 times gave 10.3 ns for 9 uA more, and cross-coupled loads widened to 0.8 of the diodes gave 10.3 ns with 0.7 ns more delay at 1 V/us. Neither was drawn.
   * - Comparator current
     - 40 uA
     - 20 to 26 uA (timing_comparator), which only helps the supply row

Crossings
---------

Each block bench was run once outside CI at the crossings that the ranges allow, with ``signoff sim signoff/converter.toml BENCH --corner C --at temp=T --at vdd=V``. The comparator's delay change from 0.1 to 1 V/us stayed under 10 ns at all twelve points of ``--corner tt,ss_cold,ff_hot --at temp=-40,125 --at vdd=1.62,1.98``, with the least margin at ss, -40 C and 1.62 V (7.0 ns), and its delay at 1 V/us was 4.2 to 5.6 ns. The one-shot's extracted width was 17.0 ns at ss, -40 C and 1.98 V and 17.0 ns at ff, 125 C and 1.62 V, within 15 to 18.75 ns (rows oneshot_width_cold_high_supply and oneshot_width_hot_low_supply). The timing chain divided correctly and produced one pulse for each trip, including a trip held for 50 ns, at every point run. The input select kept every device saturated from 20 nA at ff and 125 C to 2 uA at ss and -40 C, and so does the swapped input mirror in both phases. The misses found there are in the table above.

Bench run times
---------------

Times are wall-clock seconds of one ``signoff sim`` run at tt on one ngspice thread, on this machine.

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

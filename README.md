# SylChargeCounter

SylChargeCounter is a current-to-frequency converter for a SKY130 power-management chip. It measures a 1:10,000 replica of a regulator's load current, 20 nA to 2 uA, and turns it into a square wave for the fuel gauge's charge counter. The replica is mirrored into the summing node of a reset integrator. The integrator's output ramps from int_ref (0.4 V) to comp_ref (0.9 V) on a 2 pF MIM capacitor, a comparator trips, and a one-shot closes a guarded reset switch across the capacitor. Each reset clocks a divide-by-2 flip-flop, so

    f = I / (2 (C dV + I t_d)),   nominal gain 1 / (2 C dV) = 500 kHz/uA

where t_d is the dead time of the comparator, one-shot and logic. The gain and t_d are found per corner by a fit that minimises the error relative to each reading.

The counter (rtl/counter.sv, SystemVerilog, routed on sky130_fd_sc_hd) counts fout's rising edges in windows of 4096 cycles of a 1 MHz clock and shifts out a 13-bit code for each window. The Verilog-A model (model/converter.va, compiled by OpenVAF) stands in for the transistors in system simulation, with its parameters taken from block runs at each corner. doc/datasheet.rst is the datasheet, and doc/design_notes.rst holds the reasons for the design and the failures met on the way.

```
 iin ───┐                                   ┌──── integrator_cap 2 pF ────┐
        ├─ input_select ─ input_mirror ─ sum┤                             ├─ ramp ─ comparator ─ trip ─ oneshot ─ pulse ─┬─ divider ─ half ─┐
 itest ─┘      (tm)        (swapped)        ├──── reset_switch (T) ───────┤         comp_ref                              │                  ├─ output_mux ─ fout
                                            └─ integrator_ota (-) ────────┘                                               └──────── (tm) ────┘
                                  int_ref ─ integrator_ota (+), reset_switch guard
 ibias ─ bias ─ OTA, comparator and one-shot references        por ─ switch closed, one-shot, divider and mux cleared
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one domain |
| iin | input | 20 nA to 2 uA sourced in, pin at 0.17 to 0.56 V | replica of the regulator's load current |
| itest | input | as iin | test pad, selected while tm is high |
| tm | input | CMOS | test mode: test pad in, undivided reset pulse out |
| int_ref, comp_ref | input | 0.4 V, 0.9 V | references, fed through 1 kOhm |
| ibias | input | 2 uA sourced in | every bias current is mirrored from it |
| por | input | CMOS, active high, at least 1 us | holds the switch closed and clears the one-shot, divider and mux |
| fout | output | CMOS into 1 pF | divided output, or the reset pulse in test mode |

## Results

The table below is build/signoff/converter/spec/table.md as `signoff run signoff/converter.toml` wrote it in a `.ci/run` on a clean clone of commit 2624b21, with an empty HOME. Every configuration, the converter's, converter_top's and each block's, ended in SIGNOFF PASS, with DRC clean in KLayout and Magic, LVS matched, no antenna violation in Magic's check and every planted fault caught. `.ci/run` printed 44 minutes 50 s of wall time, 288 minutes of user CPU and 6 of system time on 8 cores. That is over the 30 minutes and 200 CPU-minutes that CI aims at, and a machine of 2 cores would need about 147 minutes, over the 120 that CI may take. A later clean-clone run of commit 6eb507f wrote the same table in 22 minutes 36 s of wall time, 145 minutes of user CPU and 2 of system time on the 8 cores of a later session's machine, so the time depends on the machine by about a factor of two. The commits after 2624b21 change documents only.

All ten blocks are drawn, and the top cell, converter, places them and draws their wires (layout/core.tcl, picture below, 322.1 by 208.7 um). Every converter row simulates the flat extraction of the whole, made by signoff, with each junction counted once: Magic's netlist gives a transistor whose source and drain share a net the whole net's diffusion, which counted sum's mirror drains twice, and layout/junctions.py gives that source its drain's area (signoff/pending, extraction_junctions). The block rows keep their own extracted blocks, and the model's rows compare the Verilog-A model with the same netlists. The counter's rows come from its Icarus benches and the stock flow. Rows run at tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, R and C high) and ff_hot (85 C, 1.98 V, R and C low), and at the temperatures and supplies that a row names.

![The whole converter, 322.1 by 208.7 um](doc/layout/converter.png)

The OTA takes a copy of the input current into its first fold node, so sum sits at the same level at every input current and the ramp no longer carries C/Gm of dead time. In the clean-clone CI run of commit 7dfdae7, on the core with four blocks from schematics, the stretch row on t_d (30 ns) was met at every corner, temperature and supply, at 26.71 ns at worst against 34.34 ns before. t_d moved by 1.74, 1.40 and 2.28 ns from -40 to 125 C at tt, ss_cold and ff_hot, against 3.14, 2.97 and 3.46 ns before. The gain drift's worst moved from 0.387 to 0.405% (limit 1.5%) and under mismatch from 0.271 to 0.306%, and the residual's worst from 0.097 to 0.100% (limit 1%) and under mismatch from 0.086 to 0.091%. The reset switch's own configuration adds the row switch_injection, 1.34, 0.68 and 1.86 fC at tt, ss_cold and ff_hot against 2 fC.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest residual of reading after the two-parameter fit of gain and dead time, 20 nA to 2 uA, -40 to 85 C | at most 1 | 0.099585 | % | ss_cold temp=-40 | 0.082295 | 0.099585 | met |
| total dead time t_d at 2 uA | at most 60 | 26.941 | ns | ss_cold temp=125 | 22.33 | 26.941 | met |
| total dead time t_d at 2 uA, stretch | at most 30 | 26.941 | ns | ss_cold temp=125 | 22.33 | 26.941 | met (stretch) |
| gain against the nominal 1/(2 C deltaV), under mismatch, before correction | at most 8 | 2.998 | % | tt sample 23 | 0.11621 | 2.998 | met |
| gain change from its value at 27 C and 1.8 V, at the same process corner | at most 1.5 | 0.42322 | % | ff_hot temp=125 vdd=1.62 | 0.047259 | 0.42322 | met |
| frequency at 20 nA against the line fitted at 125 C, leakage included | at most 5 | 0.56524 | % | ff_hot temp=125 | 0.378 | 0.56524 | met |
| model: frequency at 5 nA against the fitted line at 85 C | at most 5 | 0.29265 | % | ff_hot temp=85 | 0.25696 | 0.29265 | met (stretch) |
| output pulse width in test mode against the reset switch's on-time at its gate | at most 5 | 0.58932 | ns | ss_cold | 0.20064 | 0.58932 | met |
| average supply current at 2 uA input | at most 160 | 114.78 | uA | tt | 114.78 | 114.78 | met |
| whole converter from power-on at 200 nA: output frequency against I/(2 C deltaV) | at most 3 | 0.65106 | % | tt | 0.65106 | 0.65106 | met |
| whole converter from power-on at 200 nA, every corner, capacitor spread included | at most 15 | 12.362 | % | ff_hot | 0.65106 | 12.362 | met |
| integrator OTA as a unity-gain buffer during reset, with its real loads, -40 to 125 C | at least 60 | 65.777 | deg | ff_hot temp=-40 | 65.777 | 70.07 | met |
| time from the end of the power-on pulse, after a supply ramp, to the first rising edge of fout at 200 nA | at most 20 | 5.5813 | us | ss_cold | 4.4059 | 5.5813 | met |
| Verilog-A model against the transistors, worse of 200 nA and 2 uA | at most 2 | 0.52576 | % | ss_cold | 0.40112 | 0.52576 | met |
| self-checking bench of the counter around the converter model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the counter after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup and hold slack of the routed counter at the slow and fast corners with a 5% derate | at least 0 | 0.109 | ns | tt | 0.109 | 0.109 | met |
| shortest fout pulse, high or low, while tm steps at phases around the falling edge of pulse | at least 5 | 10.297 | ns | ff_hot | 10.297 | 18.186 | met |
| shortest fout pulse, high or low, while tm falls from test mode or rises from normal mode within 2 ns of the retiming clock's fall | at least 5 | 10.359 | ns | ff_hot tm_first=1 | 10.359 | 49.405 | met |
| reset period in test mode with itest at 1 uA over that in normal mode with iin at 2 uA, 2 less the dead time's share | at least 1.8, at most 2 | 1.9581 |  | ss_cold | 1.9503 | 1.9581 | met |
| shortest fout pulse while tm steps around the falling edge of pulse, at fast process, -40 C and 1.98 V | at least 5 | 9.1031 | ns | ff_hot temp=-40 vdd=1.98 | 9.1031 | 9.1031 | met |
| shortest fout pulse while tm steps within 2 ns of the retiming clock's fall, at fast process, -40 C and 1.98 V | at least 5 | 9.1595 | ns | ff_hot temp=-40 tm_first=1 vdd=1.98 | 9.1595 | 23.823 | met |
| largest residual of reading after the two-parameter fit, 20 nA to 2 uA, under mismatch | at most 1 | 0.087927 | % | tt sample 5 | 0.079328 | 0.087927 | met |
| frequency at 20 nA against the line fitted at 125 C under mismatch, with the OTA offset across the guarded switch | at most 5 | 0.44632 | % | tt temp=125 sample 28 | 0.4295 | 0.44632 | met |
| total dead time t_d at 2 uA and 125 C under mismatch | at most 60 | 27.143 | ns | tt temp=125 sample 4 | 24.704 | 27.143 | met |
| gain change of each mismatch sample from the same sample at 27 C and 1.8 V | at most 1.5 | 0.31652 | % | tt temp=-40 vdd=1.62 sample 9 | 0.10295 | 0.31652 | met |
| largest comparator delay left by a fit of a + b/slope to ramps of 0.01, 0.1 and 1 V/us, as a share of each ramp's half period, 125 C, under mismatch | at most 0.25 | 0.026431 | % | tt temp=125 sample 7 | 0.023476 | 0.026431 | met |
| largest residual of reading after the two-parameter fit, 20 nA to 2 uA, slow process at 1.98 V, -40 to 85 C | at most 1 | 0.081656 | % | ss_cold temp=85 vdd=1.98 | 0.076562 | 0.081656 | met |
| largest residual of reading after the two-parameter fit, 20 nA to 2 uA, fast process at 1.62 V, -40 to 85 C | at most 1 | 0.092603 | % | ff_hot temp=-40 vdd=1.62 | 0.084771 | 0.092603 | met |
| Verilog-A model against the transistors at 20 nA and 125 C | at most 2 | 0.82829 | % | ff_hot temp=125 | 0.74208 | 0.82829 | met |
| Verilog-A model against the transistors at 10 nA and 125 C, between the mirror's points at 5 and 20 nA | at most 2 | 1.8887 | % | ss_cold temp=125 | 0.83514 | 1.8887 | met |
| Verilog-A model against the transistors at 60 nA and 125 C, between the mirror's points at 20 and 200 nA | at most 2 | 0.69476 | % | ff_hot temp=125 | 0.57134 | 0.69476 | met |
| transistors: frequency at 5 nA against their line through 200 nA and 2 uA at 85 C | at most 5 | 0.31286 | % | ff_hot temp=85 | 0.25217 | 0.31286 | met (stretch) |
| model frequency at 2 uA at the counter bench's step and tolerances against the model bench's | at most 1 | 0.03698 | % | tt | 0.03698 | 0.03698 | met |
| Verilog-A model against the transistors at 5 nA and 85 C | at most 2 | 0.39447 | % | ss_cold temp=85 | 0.34627 | 0.39447 | met (stretch) |
| total dead time t_d at 2 uA at the ends of the temperature and supply ranges | at most 60 | 26.941 | ns | ss_cold temp=125 vdd=1.62 | 22.33 | 26.941 | met |
| total dead time t_d at 2 uA at the ends of the temperature and supply ranges, stretch | at most 30 | 26.941 | ns | ss_cold temp=125 vdd=1.62 | 22.33 | 26.941 | met (stretch) |
| sum against int_ref at the end of the one-shot's own pulse, drawn OTA, switch, capacitor, comparator and one-shot, 125 C | at least -1, at most 1 | 0.2751 | mV | ff_hot temp=125 | -0.1148 | 0.2751 | met |
| sum against int_ref at the end of the one-shot's own pulse at fast process, 125 C and 1.62 V | at least -1, at most 1 | 0.148 | mV | ff_hot temp=125 vdd=1.62 | 0.148 | 0.148 | met |
| sum against int_ref at the end of the one-shot's own pulse at fast process, -40 C and 1.98 V | at least -1, at most 1 | -0.3398 | mV | ff_hot temp=-40 vdd=1.98 | -0.3398 | -0.3398 | met |
| sum's level while integrating at 20 nA less its level at 2 uA, 40 ns after the switch opens, with the input's copy feeding the OTA | at least -2, at most 2 | 0.4936 | mV | ff_hot temp=125 | -0.1029 | 0.4936 | met |
| comparator delay change between ramps of 0.1 and 1 V/us, each timed from the threshold on a 0.01 V/us triangle | at most 10 | 3.143 | ns | ss_cold temp=-40 | 1.389 | 3.143 | met |
| largest comparator delay left by a fit of a + b/slope to ramps of 0.01, 0.1 and 1 V/us, each weighed against and given as a share of its ramp's half period | at most 0.25 | 0.040053 | % | ss_cold temp=-40 | 0.020713 | 0.040053 | met |
| one-shot width, 15 ns +-25% and at least 10 times the reset switch's R_on C of 1.5 ns | at least 15, at most 18.75 | 15.594 | ns | ff_hot | 15.594 | 17.585 | met |
| one-shot width at the crossing of slow process, -40 C and 1.98 V | at least 15, at most 18.75 | 16.706 | ns | ss_cold vdd=1.98 | 16.706 | 16.706 | met |
| one-shot width at the crossing of fast process, 125 C and 1.62 V | at least 15, at most 18.75 | 16.7 | ns | ff_hot temp=125 vdd=1.62 | 16.7 | 16.7 | met |
| one-shot width at the crossing of slow process, 125 C and 1.62 V | at least 15, at most 18.75 | 18.495 | ns | ss_cold temp=125 vdd=1.62 | 18.495 | 18.495 | met |
| one-shot width at the crossing of fast process, -40 C and 1.98 V | at least 15, at most 18.75 | 15.074 | ns | ff_hot temp=-40 vdd=1.98 | 15.074 | 15.074 | met |
| input mirror ratio error over one fout period at 20 nA, output at 0.4 V, mean and 3 sigma over mismatch | at least -0.2, at most 0.2 | 0.15645 | % | tt, 3sigma of 30 samples | -0.044369 | 0.15645 | met |
| input mirror ratio error over one fout period at 2 uA, output at 0.4 V, mean and 3 sigma over mismatch | at least -0.2, at most 0.2 | -0.15784 | % | tt, 3sigma of 30 samples | -0.15784 | 0.026534 | met |
| charge into the mirror output at an exchange of the lower devices, 20 nA, output at 0.4 V | at most 1 | 0.69133 | fC | ff_hot temp=125 | 0.0208 | 0.69133 | met |
| charge into the mirror output at an exchange of the lower devices, 2 uA, output at 0.4 V | at most 1 | 0.4929 | fC | ss_cold temp=-40 | 0.0524 | 0.4929 | met |
| least Vds - Vdsat of any mirror device in either phase, 20 nA to 2 uA, output at 0.3 V and 0.4 V | at least 0 | 0.017534 | V | ss_cold temp=125 | 0.017534 | 0.023928 | met |
| lowest input pin voltage of the mirror, 20 nA to 2 uA | at least 0.17 | 0.1709 | V | ff_hot temp=125 | 0.1709 | 0.38116 | met |
| highest input pin voltage of the mirror, 20 nA to 2 uA | at most 0.55 | 0.54888 | V | ss_cold temp=-40 | 0.41688 | 0.54888 | met |
| largest drop across a closed exchange switch at 2 uA | at most 0.5 | 0.42016 | mV | ss_cold | 0.40427 | 0.42016 | met |
| integrator loop through the 2 pF capacitor during integration, with 650 fF on sum and the mirror at 20 nA and at 2 uA, the worse of the two, -40 to 125 C | at least 60 | 66.087 | deg | ff_hot temp=-40 | 66.087 | 68.237 | met |
| pulses from two trips, the first held high 50 ns, past the longest timer setting | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met |
| divider toggles missed on a train of 5 ns clock pulses | at most 0 | 0 |  | tt | 0 | 0 | met |

## Use

A fresh machine of the project's kind has the SKY130 kit under `$PDK_ROOT`, ngspice, OpenVAF, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which the project needs and does not install. The Makefile installs the rest (Debian and Python packages).

| Command | What it does |
|---|---|
| `make transfer` | runs the main job: builds the model and the drawn blocks, then runs the converter's transfer at eight currents at the typical corner at -40 and 85 C, and prints its residual, gain and t_d. It took 101 s on a fresh clone of commit c5f8e64 with an empty HOME (3 CPU-minutes). `SAMPLES=10` adds the residual row's mismatch samples |
| `make test` | passes the tests: the measurement code's known-answer tests, the Verilog-A model from its source, the layout from its script and the counter's benches, then `signoff run` on every configuration in signoff/, then prints the pending list. `.ci/run` runs it and prints its wall and CPU time, which the Results give for their run |

`signoff` judges every figure against the specification's limits in signoff/converter.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. `make test` runs `signoff run` on every configuration in signoff/, the drawn blocks first and the converter last. The converter's configuration also runs the model bench, the counter's bench and reset test, and the counter's flow, each as a command bench.

| Other target | What it does |
|---|---|
| `make model` | compiles model/converter.va with OpenVAF into build/model/converter.osdi |
| `make counter` | compiles the counter's benches in Icarus and reads rtl/counter.sv in Yosys |
| `make flow` | takes the counter through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners (flow/run.sh) |
| `make layout` | draws the ten blocks and the top cell from layout/core.tcl in Magic, into build/layout, fails on any antenna violation that Magic finds in them, and writes the whole's netlist with each junction counted once to build/extracted |
| `make pictures` | renders each drawn block and the whole to doc/layout/BLOCK.png and doc/layout/converter.png |
| `make flow-picture` | renders the routed counter to doc/layout/counter.png |
| `make model-records` | runs the model bench at tt, ss_cold and ff_hot, then writes the model's transfer from 5 nA to 2 uA at each corner and a load step from 200 nA to 2 uA under build/records/, outside CI |
| `make datasheet` | draws the datasheet's plots in doc/figures/ from the last sign-off run and the model's records |
| `make blocks` | runs every block bench at one corner (`CORNER=ss_cold`, for example) |
| `make crossings` | runs the block benches and the function bench at the crossings of the ranges, outside CI |
| `make drift-mismatch` | gain drift of 30 mismatch samples at every point of gain_drift, outside CI |
| `make records-temperature` | the zero-input rate and t_d at -40, 27, 85 and 125 C, and the noise estimate, at every corner, for the datasheet, outside CI |

The counter's self-checking bench runs the Verilog-A model in ngspice and replays the model's own fout and por into the counter in Icarus.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and converter.spice, which wires them |
| benches/ | the converter's testbenches, one plain ngspice deck per figure, block benches in benches/blocks/, the model's block decks in benches/model/, and the counter's benches in benches/counter/ |
| layout/ | core.tcl, the Magic script that draws the blocks and the top cell, junctions.py, which counts each junction of the whole's netlist once, antenna.tcl, which runs Magic's antenna check on each of them, and picture.py, which renders them |
| measure/ | edge timing, frequency and the fit, used by the benches' post steps, and the command benches of drift, the model and the counter |
| model/ | the converter's Verilog-A model and its SPICE wrapper |
| rtl/ | the counter in SystemVerilog |
| flow/ | the counter's flow script, its settings, constraints and timing script |
| signoff/ | one configuration per drawn block, converter_top for the top cell's DRC, LVS and one row, and the converter's, the locked limits and the pending list; shared parts in signoff/fragments/, and the crossings' configuration, run outside CI, in signoff/crossings/ |
| tests/ | known-answer tests of measure/, the counter bench's cases in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, the datasheet's plots and their script, and the pictures of the drawn blocks |

# SylChargeCounter

SylChargeCounter is a current-to-frequency converter for a SKY130 power-management chip. It measures a 1:10,000 replica of a regulator's load current, 20 nA to 2 uA, and turns it into a square wave for the fuel gauge's charge counter. The replica is mirrored into the summing node of a reset integrator. The integrator's output ramps from int_ref (0.4 V) to comp_ref (0.9 V) on a 2 pF MIM capacitor, a comparator trips, and a one-shot closes a guarded reset switch across the capacitor. Each reset clocks a divide-by-2 flip-flop, so

    f = I / (2 (C dV + I t_d)),   nominal gain 1 / (2 C dV) = 500 kHz/uA

where t_d is the dead time of the comparator, one-shot and logic. The gain and t_d are found per corner by a fit that minimises the error relative to each reading.

```
 iin ───┐                                   ┌──── integrator_cap 2 pF ────┐
        ├─ input_select ─ input_mirror ─ sum┤                             ├─ ramp ─ comparator ─ trip ─ oneshot ─ pulse ─┬─ divider ─ half ─┐
 itest ─┘      (tm)        (self-cascode)   ├──── reset_switch (T) ───────┤         comp_ref                              │                  ├─ output_mux ─ fout
                                            └─ integrator_ota (-) ────────┘                                               └──────── (tm) ────┘
                                  int_ref ─ integrator_ota (+), reset_switch guard
 ibias ─ bias ─ OTA, comparator and one-shot references        por ─ switch closed, one-shot, divider and mux cleared
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one domain |
| iin | input | 20 nA to 2 uA sourced in, pin at 0.17 to 0.55 V | replica of the regulator's load current |
| itest | input | as iin | test pad, selected while tm is high |
| tm | input | CMOS | test mode: test pad in, undivided reset pulse out |
| int_ref, comp_ref | input | 0.4 V, 0.9 V | references, fed through 1 kOhm |
| ibias | input | 2 uA sourced in | every bias current is mirrored from it |
| por | input | CMOS, active high, at least 1 us | holds the switch closed and clears the one-shot, divider and mux |
| fout | output | CMOS into 1 pF | divided output, or the reset pulse in test mode |

## Results

The table below is build/signoff/converter/spec/table.md as `signoff run signoff/converter.toml` wrote it in a `make test` run on a clean clone, before only this README changed. Every figure comes from the schematic netlists, at the corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, R and C high) and ff_hot (85 C, 1.98 V, R and C low), and at the temperatures that a row names. The rows not measured belong to the model, the counter and its flow, which are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest residual of reading after the two-parameter fit of gain and dead time, 20 nA to 2 uA | at most 1 | 0.26058 | % | ff_hot | 0.13716 | 0.26058 | met on the schematic |
| total dead time t_d at 2 uA | at most 60 | 52.146 | ns | tt temp=125 | 43.73 | 52.146 | met on the schematic |
| total dead time t_d at 2 uA, stretch | at most 30 | 52.146 | ns | tt temp=125 | 43.73 | 52.146 | missed on the schematic (stretch) |
| gain against the nominal 1/(2 C deltaV), under mismatch, before correction | at most 8 | 3.7607 | % | tt sample 27 | 0.039109 | 3.7607 | met on the schematic |
| gain change from its value at 27 C and 1.8 V, at the same process corner | at most 1.5 | 1.0976 | % | ff_hot temp=125 vdd=1.62 | 0.38163 | 1.0976 | met on the schematic |
| frequency at 20 nA against the line fitted at 125 C, leakage included | at most 5 | 0.73935 | % | ff_hot temp=125 | 0.49989 | 0.73935 | met on the schematic |
| model: frequency at 5 nA against the fitted line at 85 C | at most 5 |  | % |  |  |  | not measured (stretch) |
| output pulse width in test mode against the reset switch's on-time at its gate | at most 5 | 0.39144 | ns | ss_cold | 0.12577 | 0.39144 | met on the schematic |
| average supply current at 2 uA input | at most 160 | 76.781 | uA | tt | 76.781 | 76.781 | met on the schematic |
| whole converter from power-on at 200 nA: output frequency against I/(2 C deltaV) | at most 3 | 2.1791 | % | tt | 2.1791 | 2.1791 | met on the schematic |
| whole converter from power-on at 200 nA, every corner, capacitor spread included | at most 15 | 11.921 | % | ss_cold | 2.1791 | 11.921 | met on the schematic |
| integrator OTA as a unity-gain buffer during reset, with its real loads | at least 60 | 67.155 | deg | ff_hot | 67.155 | 69.274 | met on the schematic |
| time from the end of the power-on pulse, after a supply ramp, to the first rising edge of fout at 200 nA | at most 20 | 5.5664 | us | ss_cold | 4.4376 | 5.5664 | met on the schematic |
| Verilog-A model against the transistors, worse of 200 nA and 2 uA | at most 2 |  | % |  |  |  | not measured |
| self-checking bench of the counter around the converter model | at most 0 |  |  |  |  |  | not measured |
| outputs still unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the counter after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack of the routed counter at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| shortest fout pulse, high or low, while tm steps at phases around the falling edge of pulse | at least 5 | 7.6747 | ns | ff_hot | 7.6747 | 17.11 | met on the schematic |
| pulses from two trips, the first held high 50 ns, past the longest timer setting | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| divider toggles missed on a train of 5 ns clock pulses | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## Use

A fresh machine of the project's kind has the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and the sign-off command `signoff`, which the project needs and does not install. The Makefile installs the rest (Debian and Python packages).

| Command | What it does |
|---|---|
| `make transfer` | runs the main job, the converter's transfer at eight currents at the typical corner, and prints its residual, gain and t_d |
| `make test` | passes the tests: the measurement code's known-answer tests, then the layout from its script, then `signoff run` on every configuration in signoff/, then prints the pending list |

`signoff` judges every figure against the specification's limits in signoff/converter.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also names the parts not built yet. `make test` runs `signoff run` on every configuration in signoff/, the drawn blocks first and the converter last.

| Other target | What it does |
|---|---|
| `make layout` | draws the core's blocks from layout/core.tcl in Magic, into build/layout |
| `make pictures` | renders each drawn block to doc/layout/BLOCK.png |
| `make blocks` | runs every block bench at one corner (`CORNER=ss_cold`, for example) |
| `make crossings` | runs the block benches and the function bench at the crossings of the ranges, outside CI |
| `make drift-mismatch` | gain drift of 30 mismatch samples at every point of gain_drift, outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and converter.spice, which wires them |
| benches/ | the converter's testbenches, one plain ngspice deck per figure, and block benches in benches/blocks/ |
| layout/ | core.tcl, the Magic script that draws the core's blocks, and picture.py, which renders them |
| measure/ | edge timing, frequency and the fit, used by the benches' post steps and the drift bench |
| signoff/ | one configuration per drawn block and the converter's, the locked limits and the pending list; shared parts in signoff/fragments/, and the crossings' configuration, run outside CI, in signoff/crossings/ |
| tests/ | known-answer tests of measure/, and planted faults in tests/faults/ |
| doc/ | design review, design notes and the pictures of the drawn blocks |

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

RESULTS_TABLE

## Use

A fresh machine of the project's kind has the SKY130 kit under `$PDK_ROOT`, ngspice and the sign-off command `signoff`, which the project needs and does not install. The Makefile installs the rest (Debian and Python packages).

| Command | What it does |
|---|---|
| `make transfer` | runs the main job, the converter's transfer at eight currents at the typical corner, and prints its residual, gain and t_d |
| `make test` | passes the tests: the measurement code's known-answer tests, then `signoff run signoff/converter.toml`, then prints the pending list |

`signoff` judges every figure against the specification's limits in signoff/converter.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also names the parts not built yet. `make blocks` runs every block bench at one corner (`CORNER=ss_cold`, for example).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and converter.spice, which wires them |
| benches/ | the converter's testbenches, one plain ngspice deck per figure, and block benches in benches/blocks/ |
| measure/ | edge timing, frequency and the fit, used by the benches' post steps and the drift bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of measure/, and planted faults in tests/faults/ |
| doc/ | design review and design notes |

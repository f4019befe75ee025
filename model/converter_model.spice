* Load build/model/converter.osdi first, by the [spice] osdi key or pre_osdi. Run with
* reltol=1e-5 trtol=1 as the project's [spice] options give, or with method=gear: with the
* default trtol the trapezoidal rule steps across the reset pulse. Cap the step at 20 ns (tran tstep
* tstop 0 20n). ngspice does not shorten the step at the end of the pulse, so a step longer
* than the dead time lets the ramp run on through it.
.subckt converter_model_top vdd vss iin itest tm int_ref comp_ref ibias por fout
+ cdv=999.79e-15 td=33.233e-9 leakage=0.99e-12 width=16.774e-9
.model converter_card converter_model cdv={cdv} td={td} leakage={leakage} width={width}
nmodel vdd vss iin itest tm int_ref comp_ref ibias por fout converter_card
.ends

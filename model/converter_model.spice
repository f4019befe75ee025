* Load build/model/converter.osdi first, by the [spice] osdi key or pre_osdi, and give the card
* converter_card of model converter_model with every parameter, as the model bench writes it in
* parameters.spice. The model has no defaults, and a card that leaves one out stops the run.
* Run with reltol=1e-5 trtol=1 as the project's [spice] options give, or with method=gear: with
* the default trtol the trapezoidal rule steps across the reset pulse. Cap the step at 20 ns
* (tran tstep tstop 0 20n). ngspice does not shorten the step at the end of the pulse, so a step
* longer than the dead time lets the ramp run on through it.
.subckt converter_model_top vdd vss iin itest tm int_ref comp_ref ibias por fout
nmodel vdd vss iin itest tm int_ref comp_ref ibias por fout converter_card
.ends

* Verilog-A converter, loaded from build/model/converter.osdi by the [spice] osdi key or pre_osdi
.subckt converter_model_top vdd vss iin itest tm int_ref comp_ref ibias por fout cdv=1e-12 td=30e-9 leakage=0
.model converter_card converter_model cdv={cdv} td={td} leakage={leakage}
nmodel vdd vss iin itest tm int_ref comp_ref ibias por fout converter_card
.ends

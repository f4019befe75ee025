* the model bench's card at tt, 27 C and 1.8 V, from signoff sim signoff/converter.toml model --corner tt at commit 63f9e7e
.model converter_card converter_model cdv=9.99782277e-13 swing=0.499783302 td=2.33623421e-08 delay_fast=9.871e-09 delay_slow=1.2293e-08 excess_5n=9.85052013e-12 excess_20n=2.04339353e-11 excess_200n=7.31755576e-11 excess_2u=-7.31755576e-10 width=1.6774e-08 vpin=0.293471182 rpin=100140.909 hysteresis=0.0014208

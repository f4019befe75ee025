* the model bench's card at tt, 27 C and 1.8 V, from signoff sim signoff/converter.toml model --corner tt at commit 8286428
.model converter_card converter_model cdv=9.99223145e-13 swing=0.499503796 td=1.70228201e-08 delay_fast=6.149e-09 delay_slow=7.716e-09 excess_5n=9.85052013e-12 excess_20n=2.04339353e-11 excess_200n=7.31755576e-11 excess_2u=-7.31755576e-10 switch_draw=-2.98637858e-12 width=1.6643e-08 vpin=0.293471182 rpin=100140.909 hysteresis=0.0013583

* the model bench's card at tt, 27 C and 1.8 V, from signoff sim signoff/converter.toml model --corner tt at commit 42e6a60
.model converter_card converter_model cdv=9.99164744e-13 swing=0.499474602 td=2.32013421e-08 delay_fast=6.135e-09 delay_slow=7.966e-09 excess_5n=9.85053e-12 excess_20n=2.04339448e-11 excess_200n=7.31755621e-11 excess_2u=-7.31755621e-10 switch_draw=-2.98636858e-12 width=1.6643e-08 vpin=0.293471182 rpin=100140.909 hysteresis=0.001313

* The cells of bench magnitude
* demod_core, extracted by Magic
.subckt demod_core VDD VSS
.ends
* photoreceptor
.subckt photoreceptor VDD PD VSS
.ends

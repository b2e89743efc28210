* The cells of bench test
* witsense_core, extracted by Magic
.subckt witsense_core a b
.ends witsense_core
* witsense_bias
.subckt witsense_bias a b
.ends witsense_bias

* The cells of bench fbnet
* witsense_fbnet
.subckt witsense_fbnet a b
.ends witsense_fbnet

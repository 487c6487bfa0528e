* standin_output_resistance: ideal 1.8 V source behind a resistance
*
* The output sits rout below 1.8 V per ampere of load, so a load step of
* dI moves it down by rout dI once the output capacitor has settled, with a
* time constant of (rout + ESR) 1 uF. Ideal elements belong in test cases only.

.subckt ldo vin vout vsense vref ibias vss
Vset middle vss 1.8
Rout middle vout {rout}
.ends

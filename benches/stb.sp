* stb bench: phase margin of the regulator's loop by Tian's double injection
*
* The probe breaks the loop between the VOUT node, which carries the output
* capacitor, its ESR and the load, and the VSENSE port, which feeds the
* divider and every compensation path that senses the output. Nothing else
* inside the block joins VOUT, so every loop passes through it. The probe's
* include runs both AC sweeps and writes loopgain.dat, and the bench's post
* script (nitsize.loopgain) prints pm, crossover_hz and loop_gain_db.

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, with the probe from its output to its sense port
Xdut vin vout vsense vref ibias 0 ldo
Xprobe vout vsense tian_probe

* output capacitor with the ESR of the row, and the load
Cout vout nesr 1u
Resr nesr 0 {esr}
Iload vout 0 {iload}

.include $ROOT/benches/tian_probe.inc
.end

* settle bench: the loop at rest after a small load disturbance
*
* The load steps up by a small amount, holds for six crossover periods and
* steps back to its start. The window ends ten crossover periods after the
* step up. The hold is longer than the rest of the window on purpose. With a
* hold of three periods the ringing of the step back cancelled much of the
* ringing left from the step up, and a loop of 5 degrees read 9.8 % (the
* settle_pm5 case), while with six it reads 25 % or more at any phase. The post script (nitsize.settle) reads how much of the first
* excursion of VOUT and of the pass gate PG is left over the end of the
* window, judged against their levels before the step, since PG settles at a
* new level while the load is up.
*
* The crossover of each load comes from settle_crossovers.inc, which
* `python -m nitsize size` generates with the sizing: the loop model's lowest
* crossover over the five corners at 10 mOhm, divided by the model's allowed
* error (finding T3 of the design review). A lower crossover leaves fewer
* periods in the window and reads as more left, never less.
*
* The step is 1 uA plus 10 % of the load. It moves VOUT by about 0.1 mV at no
* load, so the tolerances below are set far finer than the smallest
* excursion. The operating point of an optimiser's sizing at ff_cold and
* 10 uA did not converge with reltol at 1e-7, and that of the sizing with
* the threshold shifts not at 3e-7 (dynamic gmin stepping failed); at 5e-7
* it does. Against 3e-7, the figures at tt and ss_hot at every load moved by
* less than 0.3 % of their value where they exceed 0.1 %.

.options reltol=5e-7 vntol=1e-8 abstol=1e-14 rshunt=1e13

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output
Xdut vin vout vout vref ibias 0 ldo

* output capacitor with the ESR of the row
Cout vout nesr 1u
Resr nesr 0 {esr}

* crossover, window and step of this load
.include $ROOT/benches/settle_crossovers.inc
.param period = {1 / crossover}
.param step = {iload < 5u ? 1u : iload < 50u ? 5u : iload < 500u ? 21u : 1u + 0.1 * iload}
.param edge = {period / 100}
.param t_up = {period / 2}
.param t_down = {t_up + 6 * period}
.param t_end = {t_up + 10 * period}

* load, its current in amperes as the voltage of node load
Vload load 0 pwl(0 {iload} {t_up} {iload} {t_up + edge} {iload + step}
+ {t_down} {iload + step} {t_down + edge} {iload} {t_end} {iload})
Gload vout 0 load 0 1

* window length as a node, for the control block
Vwindow window 0 {t_end}
Vstep timestep 0 {period / 200}

.control
op
let window_s = v(window)
let step_s = v(timestep)
tran $&step_s $&window_s 0 $&step_s
wrdata settle.dat v(vout) v(xdut.pg) v(load)
.endc
.end

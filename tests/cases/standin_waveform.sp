* standin_waveform: ideal output that follows a fixed waveform in time
*
* The output rests at 1.8 V, moves to early at 8 us, returns to 1.8 V by
* 12 us, moves to late at 28 us and returns to 1.8 V by 40 us. A bench that picks the
* lowest or highest point must find whichever of early and late lies
* further out, in either order. Ideal elements belong in test cases only.

.subckt ldo vin vout vsense vref ibias vss
Vwave vout vss pwl(0 1.8 5u 1.8 8u {early} 12u 1.8 25u 1.8 28u {late} 40u 1.8)
.ends

* Tian loop-gain probe
*
* Breaks a loop at one point and measures its loop gain by Tian's double
* injection: one AC run with a voltage injected in series, one with a current
* injected into the same node. nitsize.loopgain combines the two runs and
* prints the phase margin.
*
* Use:  Xprobe y x tian_probe
*   y  the driving side of the loop (the node that drives the break)
*   x  the loop's input side (the node that the break feeds)
*
* The deck that includes this file must name the instance Xprobe, since the
* control block reaches its sources and nodes by that name. It must run no
* other AC analysis before this block: the block reads its two runs back as
* the plots ac1 and ac2. Operating points and DC sweeps before it are fine.
* Nothing here is for the bench to edit.
*
* The block writes loopgain.dat in the run folder, one row a frequency, with
* frequency, real and imaginary part for each of the four vectors (12
* columns): v(ny) and v(nx) of the voltage run, i(vy) and i(vx) of the
* current run. i(vy) flows from the driving side into the probe, i(vx) leaves
* the probe toward the input side.

.subckt tian_probe y x
Vy y ny dc 0
Iinj 0 ny dc 0 ac 0
Vinj nx ny dc 0 ac 1
Vx nx x dc 0
.ends

.control
* run the voltage injection
ac dec 50 1m 1g

* swap to the current injection
alter @i.xprobe.iinj[acmag] = 1
alter @v.xprobe.vinj[acmag] = 0
ac dec 50 1m 1g

* write both runs for the reader
wrdata loopgain.dat ac1.v(xprobe.ny) ac1.v(xprobe.nx) ac2.i(v.xprobe.vy) ac2.i(v.xprobe.vx)
.endc

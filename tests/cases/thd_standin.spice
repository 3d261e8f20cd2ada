* thd stand-in for notch: written for tests/test_thd.py, ideal elements only
* B sources, no devices and no memory. The differential output is
* -(gain*vd + square*vd^2 + cubic*vd^3) around VOCM, with vd = v(INP) - v(INN), and
* it drops to zero while the input common mode is more than cm_cut above VOCM.
* The global parameters gain, square, cubic and cm_cut come from the test.
.subckt notch VDD VSS PD INP INN OUTP OUTN VOCM

* write VOCM as the real block does with PD low
Bvocm VOCM VSS v = 0.575 * v(VDD, VSS)

* shape the differential input; ngspice's ** is not a safe power here, so the powers are products
Bvd VD VSS v = v(INP, INN)
Bon ON VSS v = (v(INP, VOCM) + v(INN, VOCM)) / 2 > cm_cut ? 0 : 1
Bout OUT VSS v = -v(ON) * (gain * v(VD) + square * v(VD) * v(VD) + cubic * v(VD) * v(VD) * v(VD))

* split it about VOCM
Bp OUTP VOCM v = 0.5 * v(OUT)
Bn OUTN VOCM v = -0.5 * v(OUT)
.ends

* thd stand-in for notch: written for tests/test_thd.py, ideal elements only
* B sources, no devices and no memory. With x = vd / 0.4 (vd = v(INP) - v(INN), full
* scale 0.4 V peak), the differential output is -(vd + sum of level_k * T_k(x)) around
* VOCM, with T_k the Chebyshev polynomials, k = 2 to 10. For x = sin(wt),
* T_k(x) = cos(k(wt - pi/2)), so term k puts exactly level_k volts peak at harmonic k
* and nothing anywhere else. The global parameters level2 to level10 come from the test.
.subckt notch VDD VSS PD INP INN OUTP OUTN VOCM

* write VOCM as the real block does with PD low
Bvocm VOCM VSS v = 0.575 * v(VDD, VSS)

* build T_k by the recursion T_k+1 = 2x T_k - T_k-1
Bx T1 VSS v = v(INP, INN) / 0.4
Bt2 T2 VSS v = 2 * v(T1) * v(T1) - 1
Bt3 T3 VSS v = 2 * v(T1) * v(T2) - v(T1)
Bt4 T4 VSS v = 2 * v(T1) * v(T3) - v(T2)
Bt5 T5 VSS v = 2 * v(T1) * v(T4) - v(T3)
Bt6 T6 VSS v = 2 * v(T1) * v(T5) - v(T4)
Bt7 T7 VSS v = 2 * v(T1) * v(T6) - v(T5)
Bt8 T8 VSS v = 2 * v(T1) * v(T7) - v(T6)
Bt9 T9 VSS v = 2 * v(T1) * v(T8) - v(T7)
Bt10 T10 VSS v = 2 * v(T1) * v(T9) - v(T8)
Bout OUT VSS v = -(0.4 * v(T1) + level2 * v(T2) + level3 * v(T3) + level4 * v(T4)
+ + level5 * v(T5) + level6 * v(T6) + level7 * v(T7) + level8 * v(T8) + level9 * v(T9)
+ + level10 * v(T10))

* split it about VOCM
Bp OUTP VOCM v = 0.5 * v(OUT)
Bn OUTN VOCM v = -0.5 * v(OUT)
.ends

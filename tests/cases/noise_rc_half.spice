* notch stand-in for the noise bench tests: inverting gain of 0.5 and an RC low-pass
*
* Written for tests/test_noisebench.py, with ideal elements, so it is a test case and
* never a cell. Rn is the only noisy element, so the differential output noise density
* is 4kTRn / (1 + (f/fc)^2), with fc = 1 / (2 pi Rn Cf) = 3.6 MHz, and the DC gain is -0.5.

.subckt notch VDD VSS PD INP INN OUTP OUTN VOCM

* common mode at 0.575 VDD
Evocm VOCM VSS VDD VSS 0.575

* differential gain, then the low-pass
Egain d VSS INP INN -0.5
Rn d f 10k
Cf f VSS 4.42097p

* outputs split evenly about VOCM
Eoutp OUTP VOCM f VSS 0.5
Eoutn OUTN VOCM f VSS -0.5
.ends

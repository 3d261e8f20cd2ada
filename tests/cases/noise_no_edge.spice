* notch stand-in for the noise bench tests: a pole far above the bench's sweep
*
* Written for tests/test_noisebench.py, with ideal elements, so it is a test case and
* never a cell. The RC low-pass has its pole at 1.6 GHz, so the gain never falls 3 dB
* inside the bench's AC sweep, which ends at 100 MHz.

.subckt notch VDD VSS PD INP INN OUTP OUTN VOCM

* common mode at 0.575 VDD
Evocm VOCM VSS VDD VSS 0.575

* differential gain, then the low-pass
Egain d VSS INP INN -1
Rn d f 10k
Cf f VSS 10f

* outputs split evenly about VOCM
Eoutp OUTP VOCM f VSS 0.5
Eoutn OUTN VOCM f VSS -0.5
.ends

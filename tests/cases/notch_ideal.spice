* Stand-in for cell notch, written for the notch bench's tests: ideal elements only.
* The biquad of Table 1 at R = 10 kOhm with OTAs of gain 1e6, so that H(s) is
* -(0.1s^2 + 1)/(s^2 + s + 1) with the notch at 10 MHz. gain scales R1's admittance
* and C1, so H(s) too; leak adds -leak times the input to the output, which fills the
* notch; c1scale = 0 removes the zeros; flat = 1 gives H = -1 at every frequency; sign
* = -1 turns the output over.
.subckt notch VDD VSS PD INP INN OUTP OUTN VOCM gain=1 leak=0 c1scale=1 flat=0 sign=1
EV VOCM VSS VDD VSS 0.575
EVR VR VSS VOCM VSS 1

* OA1 and OA2: each output moves against its own half's inverting input
E1P O1P VR S1P S1N 1e6
E1N O1N VR S1N S1P 1e6
E2P BP VR S2P S2N 1e6
E2N BN VR S2N S2P 1e6

* half of OUTP
R1P INP S1N {10k / gain}
R2P BP S1N 10k
CAP S1N O1P 5.0329212e-12
R3P O1N S2N 10k
CBP S2N BP 5.0329212e-12
R4P S2N BP 10k
C1P S2N INP {0.50329212e-12 * gain * c1scale + 1e-21}

* half of OUTN
R1N INN S1P {10k / gain}
R2N BN S1P 10k
CAN S1P O1N 5.0329212e-12
R3N O1P S2P 10k
CBN S2P BN 5.0329212e-12
R4N S2P BN 10k
C1N S2P INN {0.50329212e-12 * gain * c1scale + 1e-21}

* outputs around VR
BOP OUTP VSS V = V(VR) + sign * ((1 - flat) * (V(BP) - V(VR)) - (leak + flat) * (V(INP) - V(INN)) / 2)
BON OUTN VSS V = V(VR) + sign * ((1 - flat) * (V(BN) - V(VR)) - (leak + flat) * (V(INN) - V(INP)) / 2)
.ends

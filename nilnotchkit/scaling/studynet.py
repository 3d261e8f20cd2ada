"""Ideal-OTA study netlists of the biquad"""

# The OTAs of these netlists are ideal: voltage-controlled sources with a gain of 1e6,
# one per output, around a common mode of 0 V. They exist only in the scaling study,
# never in a cell.
OTA_GAIN = 1e6


def differential(net):
    """Both halves between inputs inp/inn and outputs outp/outn, R3 crossed."""
    e = f"{OTA_GAIN / 2:g}"
    return f"""* first integrator: R1 and R2 into OA1's inputs, CA across it
r1p inp an {net.R1:.9g}
r1n inn ap {net.R1:.9g}
r2p outp an {net.R2:.9g}
r2n outn ap {net.R2:.9g}
cap an o1p {net.CA:.9g}
can ap o1n {net.CA:.9g}
e1p o1p 0 ap an {e}
e1n o1n 0 an ap {e}

* second integrator: R3 crossed, C1 from the input, CB and R4 across OA2
r3p o1p bp {net.R3:.9g}
r3n o1n bn {net.R3:.9g}
c1p inp bn {net.C1:.9g}
c1n inn bp {net.C1:.9g}
cbp bn outp {net.CB:.9g}
cbn bp outn {net.CB:.9g}
r4p bn outp {net.R4:.9g}
r4n bp outn {net.R4:.9g}
e2p outp 0 bp bn {e}
e2n outn 0 bn bp {e}
"""


def half(net):
    """One half between input in and output out, with R3's crossing as an ideal inverter."""
    e = f"{OTA_GAIN:g}"
    return f"""* first integrator: R1 and R2 into OA1's input, CA across it
r1 in a {net.R1:.9g}
r2 out a {net.R2:.9g}
ca a o1 {net.CA:.9g}
e1 o1 0 0 a {e}

* second integrator: R3 from the inverted Vo1, C1 from the input, CB and R4 across OA2
ei o1i 0 0 o1 1
r3 o1i b {net.R3:.9g}
c1 in b {net.C1:.9g}
cb b out {net.CB:.9g}
r4 b out {net.R4:.9g}
e2 out 0 0 b {e}
"""

* Majtrim second stage
.subckt stage2 o1 out nbias vdd vss

XM6 out o1 vdd vdd sg13_hv_pmos w=176.22u l=1u ng=18            ; driver, gm6 for the second pole
XM7 out nbias vss vss sg13_hv_nmos w=177.51u l=4u ng=97     ; sink, m = 1.35

* Miller compensation with nulling resistor
XCC o1 zero cap_cmim w=78.8u l=78.8u                          ; Cc 9.31 pF, PM at every corner
XRZ zero out vss rppd w=2u l=25.8u                             ; Rz 3389 ohm, 3.0/gm6

XCP1 out vss cparasitic c=50f
XCP2 zero vss cparasitic c=20f
.ends stage2

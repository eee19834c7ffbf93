* Majtrim second stage
.subckt stage2 o1 out nbias vdd vss

XM6 out o1 vdd vdd sg13_hv_pmos w=82.17u l=1u ng=9            ; driver, gm6 for the second pole
XM7 out nbias vss vss sg13_hv_nmos w=173.85u l=4u ng=95     ; sink, m = 1.33

* Miller compensation with nulling resistor
XCC o1 zero cap_cmim w=77u l=77u                          ; Cc 8.90 pF, PM at every corner
XRZ zero out vss rppd w=2u l=36u                             ; Rz 4716 ohm, 3.0/gm6

XCP1 out vss cparasitic c=50f
XCP2 zero vss cparasitic c=20f
.ends stage2

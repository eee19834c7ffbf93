* Majtrim second stage, with the fast range's driver and sink sections
.subckt stage2 o1 out nbias fastv fastvb vdd vss

XM6 out o1 vdd vdd sg13_hv_pmos w=82.17u l=1u ng=9            ; driver, gm6 for the second pole
XM7 out nbias vss vss sg13_hv_nmos w=173.85u l=4u ng=95     ; sink, m = 1.33

* fast range sections, off in the normal range with their sources held at out
XM6F out o1 s6f vdd sg13_hv_pmos w=45.65u l=1u ng=5          ; added driver
XM7F out nbias s7f vss sg13_hv_nmos w=96.99u l=4u ng=53      ; added sink
XS6F s6f fastvb vdd vdd sg13_hv_pmos w=60u l=0.45u ng=6      ; source switch
XS7F s7f fastv vss vss sg13_hv_nmos w=20u l=0.45u ng=2       ; source switch
XH6F s6f fastv out vdd sg13_hv_pmos w=1u l=0.45u ng=1        ; source hold
XH7F s7f fastv out vdd sg13_hv_pmos w=1u l=0.45u ng=1        ; source hold

* Miller compensation with nulling resistor
XCC o1 zero cap_cmim w=77u l=77u                          ; Cc 8.90 pF, PM at every corner
XRZ zero out vss rppd w=2u l=36u                             ; Rz 4716 ohm, 3.0/gm6

XCP1 out vss cparasitic c=50f
XCP2 zero vss cparasitic c=20f
.ends stage2

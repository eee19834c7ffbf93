* Majtrim second stage, with the fast range's driver and sink sections
.subckt stage2 o1 out nbias fastv fastvb vdd vss

XM6 out o1 vdd vdd sg13_hv_pmos w=82.17u l=1u ng=9            ; driver, gm6 for the second pole
XM7 out nbias vss vss sg13_hv_nmos w=173.85u l=4u ng=95     ; sink, m = 1.33

* Fast range sections. In the normal range their sources are held at out, so the
* added driver is in cutoff with only its gate's depletion charge on o1. The
* holds are transmission gates, because in comparator mode out goes to either
* rail, where a PMOS alone lets the sources float. The NMOS halves are weak,
* since at full size they conducted against the switches during a change and
* kicked out by up to 93 mV.
XM6F out o1 s6f vdd sg13_hv_pmos w=36.52u l=1u ng=4          ; added driver, 4 fingers
XM7F out nbias s7f vss sg13_hv_nmos w=76.86u l=4u ng=42      ; added sink, 42 units
XS6F s6f fastvb vdd vdd sg13_hv_pmos w=50.88u l=0.45u ng=6   ; source switch, a few mV
XS7F s7f fastv vss vss sg13_hv_nmos w=16.96u l=0.45u ng=2    ; source switch, a few mV
XH6F s6f fastv out vdd sg13_hv_pmos w=1u l=0.45u ng=1        ; source hold at out
XH7F s7f fastv out vdd sg13_hv_pmos w=1u l=0.45u ng=1        ; source hold at out
XH6FN s6f fastvb out vss sg13_hv_nmos w=0.3u l=4u ng=1       ; source hold, out near vss, weak
XH7FN s7f fastvb out vss sg13_hv_nmos w=0.3u l=4u ng=1       ; source hold, out near vss, weak

* Miller compensation with nulling resistor
XCC o1 zero cap_cmim w=77u l=77u                          ; Cc 8.90 pF, PM at every corner
XRZ zero out vss rppd w=2u l=36u                             ; Rz 4716 ohm, 3.0/gm6

XCP1 out vss cparasitic c=50f
XCP2 zero vss cparasitic c=20f
.ends stage2

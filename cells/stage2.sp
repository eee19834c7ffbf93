* Majtrim second stage, with the fast range's driver and sink sections
.subckt stage2 o1 out nbias fastv fastvb vdd vss

XM6 out o1 vdd vdd sg13_hv_pmos w=82.17u l=1u ng=9            ; driver, gm6 for the second pole
XM7 out nbias vss vss sg13_hv_nmos w=173.85u l=4u ng=95     ; sink, m = 1.33

* Added driver, switched at its gate. In the normal range the pull-up holds
* its gate at vdd, so o1 sees only the gate switch's junctions and not the
* section's depletion charge, which cost the normal range 2 deg at ff_hot.
* The pull-up is weak, since during a change it fights o1 through the switch.
XM6F out g6f vdd vdd sg13_hv_pmos w=127.82u l=1u ng=14       ; added driver, 14 fingers
XG6FP o1 fastvb g6f vdd sg13_hv_pmos w=15u l=0.45u ng=2      ; gate switch, pole above 400 MHz
XG6FN o1 fastv g6f vss sg13_hv_nmos w=8u l=0.45u ng=1        ; gate switch, pole above 400 MHz
XU6F g6f fastv vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1        ; holds the added gate at vdd, weak

* Added sink, switched at its source. The hold is a transmission gate, since
* in comparator mode out goes to either rail. Both halves are weak, because
* during a range change each is still on while the switch turns on, and at
* full size they pulled out by tens of mV.
XM7F out nbias s7f vss sg13_hv_nmos w=270.84u l=4u ng=148   ; added sink, 148 units
XS7F s7f fastv vss vss sg13_hv_nmos w=59.4u l=0.45u ng=6     ; source switch, a few mV
XH7F s7f fastv out vdd sg13_hv_pmos w=0.3u l=4u ng=1        ; source hold at out, weak
XH7FN s7f fastvb out vss sg13_hv_nmos w=0.3u l=4u ng=1       ; source hold, out near vss, weak

* Miller compensation. The fast range shorts part of Rz, so the nulling zero
* follows the larger gm6 up. The gate's NMOS half is off with out at 2.0 V
* and a 3.0 V supply, so the PMOS half carries it there.
XCC o1 zero cap_cmim w=77u l=77u                          ; Cc 8.90 pF, PM at every corner
XRZA zero mid vss rppd w=2u l=23.3u                       ; Rz 4716 ohm, 3.0/gm6, 0.65 of it kept
XRZB mid out vss rppd w=2u l=12.4u                        ; 0.35 of Rz, shorted in the fast range
XZP mid fastvb out vdd sg13_hv_pmos w=72u l=0.45u ng=8       ; Rz gate, a twentieth of the rest at ss_cold
XZN mid fastv out vss sg13_hv_nmos w=36u l=0.45u ng=4        ; Rz gate, a twentieth of the rest at ss_cold

XCP1 out vss cparasitic c=50f
XCP2 zero vss cparasitic c=20f
.ends stage2

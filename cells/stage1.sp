* Majtrim first stage
.subckt stage1 inp inn o1 fold_a fold_b nbias pcas ptrack vdd vss

* input pair, inp on the output side
XM1 drain_a inn tail vss sg13_hv_nmos w=231.45u l=3u ng=15     ; pair, V1 from the global error
XM2 drain_b inp tail vss sg13_hv_nmos w=231.45u l=3u ng=15     ; pair, V1 from the global error

* input cascodes, gates track the common source
XMC1 mirror cgate drain_a vss sg13_hv_nmos w=28.05u l=1u ng=3  ; cascode, V5 from the global error
XMC2 o1 cgate drain_b vss sg13_hv_nmos w=28.05u l=1u ng=3      ; cascode, V5 from the global error
XMD cgate cgate tail vss sg13_hv_nmos w=1.86u l=2u ng=1        ; tracking diode, pair drain margin
XMTR cgate ptrack vdd vdd sg13_hv_pmos w=29.84u l=4u ng=8      ; tracking current, tail/9

* tail, whose current the DAC reference copies
XMT tail nbias vss vss sg13_hv_nmos w=131.76u l=4u ng=72       ; tail, 72 units, headroom at ss_cold

* wide-swing cascoded load, DAC current enters at the fold nodes
XM3 fold_a mirror vdd vdd sg13_hv_pmos w=91.2u l=4u ng=10    ; load, offset share below gm1/2
XM4 fold_b mirror vdd vdd sg13_hv_pmos w=91.2u l=4u ng=10    ; load, offset share below gm1/2
XMC3 mirror pcas fold_a vdd sg13_hv_pmos w=97.5u l=1u ng=10  ; load cascode, V5
XMC4 o1 pcas fold_b vdd sg13_hv_pmos w=97.5u l=1u ng=10      ; load cascode, V5
.ends stage1

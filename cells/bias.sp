* Majtrim bias generator
.subckt bias ibias nbias ncas pcas ptrack vdd vss

* bench current into the mirror diode, filtered onto nbias
XMB1 ibias nbias vss vss sg13_hv_nmos w=18.3u l=4u ng=10     ; bias diode, 10 units at the bench current
XRB ibias nbias vss rppd w=0.5u l=20u                         ; nbias filter, about 10 kohm

* ptrack
XMB2 ptrack nbias vss vss sg13_hv_nmos w=9.15u l=4u ng=5     ; ptrack branch, 5 units
XMP2 ptrack ptrack vdd vdd sg13_hv_pmos w=18.65u l=4u ng=5   ; ptrack diode, 5 units

* pcas, wide-swing load cascode gate
XMB3 pcas nbias vss vss sg13_hv_nmos w=9.15u l=4u ng=5       ; pcas branch, 5 units
XMP3 pcas pcas vdd vdd sg13_hv_pmos w=3.14u l=4u ng=1        ; pcas diode, load Vsd margin

* ncas, DAC cascode gate
XMP4 ncas ptrack vdd vdd sg13_hv_pmos w=18.65u l=4u ng=5     ; ncas branch, 5 units
XMB4 ncas ncas stack vss sg13_hv_nmos w=1u l=2u ng=1         ; ncas stack, about two Vgs
XMB5 stack stack vss vss sg13_hv_nmos w=1u l=2u ng=1         ; ncas stack, about two Vgs

* wire loads
XCP1 nbias vss cparasitic c=40f
XCP2 pcas vss cparasitic c=20f
XCP3 ptrack vss cparasitic c=20f
XCP4 ncas vss cparasitic c=20f
.ends bias

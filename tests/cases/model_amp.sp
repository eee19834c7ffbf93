* Small buffer shaped like Majtrim for the offset model's tests: first stage without the DAC, bias and second stage
.subckt core inp inn o1 nbias pcas ptrack vdd vss
XM1 drain_a inn tail vss sg13_hv_nmos w=231.45u l=3u ng=1
XM2a drain_b inp tail vss sg13_hv_nmos w=115.725u l=3u ng=1
XM2b tail inp drain_b vss sg13_hv_nmos w=115.725u l=3u ng=1
XMC1 mirror cgate drain_a vss sg13_hv_nmos w=28.05u l=1u ng=3
XMC2 o1 cgate drain_b vss sg13_hv_nmos w=28.05u l=1u ng=3
XMD cgate cgate tail vss sg13_hv_nmos w=1.86u l=2u ng=1
XMTR cgate ptrack vdd vdd sg13_hv_pmos w=29.84u l=4u ng=8
XMT tail nbias vss vss sg13_hv_nmos w=131.76u l=4u ng=72
XM3 fold_a mirror vdd vdd sg13_hv_pmos w=91.2u l=4u ng=10
XM4 fold_b mirror vdd vdd sg13_hv_pmos w=91.2u l=4u ng=10
XMC3 mirror pcas fold_a vdd sg13_hv_pmos w=97.5u l=1u ng=10
XMC4 o1 pcas fold_b vdd sg13_hv_pmos w=97.5u l=1u ng=10
.ends core

.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
* bias
XMB1 ibias nbias vss vss sg13_hv_nmos w=18.3u l=4u ng=10
RB ibias nbias 10k
XMB2 ptrack nbias vss vss sg13_hv_nmos w=9.15u l=4u ng=5
XMP2 ptrack ptrack vdd vdd sg13_hv_pmos w=18.65u l=4u ng=5
XMB3 pcas nbias vss vss sg13_hv_nmos w=9.15u l=4u ng=5
XMP3 pcas pcas vdd vdd sg13_hv_pmos w=3.14u l=4u ng=1

xcore inp inn o1 nbias pcas ptrack vdd vss core

* second stage
XM6 out o1 vdd vdd sg13_hv_pmos w=82.17u l=1u ng=9
XM7 out nbias vss vss sg13_hv_nmos w=173.85u l=4u ng=95
CC o1 zero 8.9p
XRZ zero out vss rppd w=2u l=36u

* feedback in place of the test network
RFB sense inn 1
.ends majtrim

* Flat core shaped like an extraction: inner nets renamed, devices renumbered and split, two shorted dummies
.subckt core inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b vdd vss
X0 x2_ref nbias vss vss sg13_hv_nmos w=1.83u l=4u ng=1
X1 x2_ref x2_ref vdd vdd sg13_hv_pmos w=2u l=4u ng=1
X2 x2_gate x2_ref vdd vdd sg13_hv_pmos w=2u l=4u ng=1
X3 x2_gate x2_gate vss vss sg13_hv_nmos w=7.12u l=43.2u ng=8
X4 x2_gate x2_gate vss vss sg13_hv_nmos w=7.12u l=43.2u ng=8
X5 x2_unit5 x2_gate vss vss sg13_hv_nmos w=14.24u l=43.2u ng=16
X6 x2_unit5 x2_gate vss vss sg13_hv_nmos w=14.24u l=43.2u ng=16
X7 x2_steer5 ncas x2_unit5 vss sg13_hv_nmos w=2u l=2u ng=1
X8 fold_a c5b x2_steer5 vss sg13_hv_nmos w=1u l=0.5u ng=1
X9 fold_b c5 x2_steer5 vss sg13_hv_nmos w=1u l=0.5u ng=1
X10 x2_unit4 x2_gate vss vss sg13_hv_nmos w=7.12u l=43.2u ng=8
X11 x2_unit4 x2_gate vss vss sg13_hv_nmos w=7.12u l=43.2u ng=8
X12 x2_steer4 ncas x2_unit4 vss sg13_hv_nmos w=2u l=2u ng=1
X13 fold_a c4b x2_steer4 vss sg13_hv_nmos w=1u l=0.5u ng=1
X14 fold_b c4 x2_steer4 vss sg13_hv_nmos w=1u l=0.5u ng=1
X15 x2_unit3 x2_gate vss vss sg13_hv_nmos w=3.56u l=43.2u ng=4
X16 x2_unit3 x2_gate vss vss sg13_hv_nmos w=3.56u l=43.2u ng=4
X17 x2_steer3 ncas x2_unit3 vss sg13_hv_nmos w=2u l=2u ng=1
X18 fold_a c3b x2_steer3 vss sg13_hv_nmos w=1u l=0.5u ng=1
X19 fold_b c3 x2_steer3 vss sg13_hv_nmos w=1u l=0.5u ng=1
X20 x2_unit2 x2_gate vss vss sg13_hv_nmos w=3.56u l=43.2u ng=4
X21 x2_steer2 ncas x2_unit2 vss sg13_hv_nmos w=2u l=2u ng=1
X22 fold_a c2b x2_steer2 vss sg13_hv_nmos w=1u l=0.5u ng=1
X23 fold_b c2 x2_steer2 vss sg13_hv_nmos w=1u l=0.5u ng=1
X24 x2_unit1 x2_gate vss vss sg13_hv_nmos w=1.78u l=43.2u ng=2
X25 x2_steer1 ncas x2_unit1 vss sg13_hv_nmos w=2u l=2u ng=1
X26 fold_a c1b x2_steer1 vss sg13_hv_nmos w=1u l=0.5u ng=1
X27 fold_b c1 x2_steer1 vss sg13_hv_nmos w=1u l=0.5u ng=1
X28 x2_unit0 x2_gate vss vss sg13_hv_nmos w=0.89u l=43.2u ng=1
X29 x2_steer0 ncas x2_unit0 vss sg13_hv_nmos w=2u l=2u ng=1
X30 fold_a c0b x2_steer0 vss sg13_hv_nmos w=1u l=0.5u ng=1
X31 fold_b c0 x2_steer0 vss sg13_hv_nmos w=1u l=0.5u ng=1
X32 x2_unith x2_gate vss vss sg13_hv_nmos w=0.89u l=43.2u ng=1
X33 x2_steerh ncas x2_unith vss sg13_hv_nmos w=2u l=2u ng=1
X34 fold_a cmp x2_steerh vss sg13_hv_nmos w=1u l=0.5u ng=1
X35 vdd cmp_b x2_steerh vss sg13_hv_nmos w=1u l=0.5u ng=1
X36 x1_drain_a inn x1_tail vss sg13_hv_nmos w=77.15u l=3u ng=5
X37 x1_drain_a inn x1_tail vss sg13_hv_nmos w=77.15u l=3u ng=5
X38 x1_drain_a inn x1_tail vss sg13_hv_nmos w=77.15u l=3u ng=5
X39 x1_drain_b inp x1_tail vss sg13_hv_nmos w=77.15u l=3u ng=5
X40 x1_drain_b inp x1_tail vss sg13_hv_nmos w=77.15u l=3u ng=5
X41 x1_drain_b inp x1_tail vss sg13_hv_nmos w=77.15u l=3u ng=5
X42 x1_mirror x1_cgate x1_drain_a vss sg13_hv_nmos w=28.05u l=1u ng=3
X43 o1 x1_cgate x1_drain_b vss sg13_hv_nmos w=28.05u l=1u ng=3
X44 x1_cgate x1_cgate x1_tail vss sg13_hv_nmos w=1.86u l=2u ng=1
X45 x1_cgate ptrack vdd vdd sg13_hv_pmos w=14.92u l=4u ng=4
X46 x1_cgate ptrack vdd vdd sg13_hv_pmos w=14.92u l=4u ng=4
X47 x1_tail nbias vss vss sg13_hv_nmos w=43.92u l=4u ng=24
X48 x1_tail nbias vss vss sg13_hv_nmos w=43.92u l=4u ng=24
X49 x1_tail nbias vss vss sg13_hv_nmos w=43.92u l=4u ng=24
X50 fold_a x1_mirror vdd vdd sg13_hv_pmos w=45.6u l=4u ng=5
X51 fold_a x1_mirror vdd vdd sg13_hv_pmos w=45.6u l=4u ng=5
X52 fold_b x1_mirror vdd vdd sg13_hv_pmos w=45.6u l=4u ng=5
X53 fold_b x1_mirror vdd vdd sg13_hv_pmos w=45.6u l=4u ng=5
X54 x1_mirror pcas fold_a vdd sg13_hv_pmos w=48.75u l=1u ng=5
X55 x1_mirror pcas fold_a vdd sg13_hv_pmos w=48.75u l=1u ng=5
X56 o1 pcas fold_b vdd sg13_hv_pmos w=48.75u l=1u ng=5
X57 o1 pcas fold_b vdd sg13_hv_pmos w=48.75u l=1u ng=5
X58 vss vss vss vss sg13_hv_nmos w=1u l=3u ng=1
X59 vss vss vss vss sg13_hv_nmos w=1u l=3u ng=1
C0 x1_tail vss 40f
C1 fold_a vss 40f
C2 fold_b vss 40f
.ends core

* Majtrim core: first stage and trim DAC, drawn as one common-centroid array
.subckt core inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b vdd vss
x1 inp inn o1 fold_a fold_b nbias pcas ptrack vdd vss stage1
x2 c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b fold_a fold_b nbias ncas vdd vss trimdac
.ends core

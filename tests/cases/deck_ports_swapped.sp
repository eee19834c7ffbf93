Port check case: stage 2's range lines swapped, the count unchanged

xbias ibias nbias ncas pcas ptrack vdd 0 bias
xcore inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b vdd 0 core
xstage2 o1 out nbias fastvb fastv vdd 0 stage2

.end

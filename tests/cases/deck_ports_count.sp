Port check case: the core with one trim line left out

xcore inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b cmp cmp_b vdd 0 core

.end

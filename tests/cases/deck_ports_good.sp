Port check case: bias, core and stage 2 wired by position with named nets

xbias ibias nbias ncas pcas ptrack vdd 0 bias
xcore inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b vdd 0 core
xstage2 o1 out nbias fastv fastvb vdd 0 stage2
XCP1 inn 0 cparasitic c=30f
xpair in out out_b dvdd vdd 0 pair

* a subcircuit of the deck's own, with a spare hold input tied to vss
.subckt pair in out out_b dvdd vdd vss
xbit in out out_b vss hold dvdd vdd vss shifter
Rhold hold vss 1meg
.ends pair

.end

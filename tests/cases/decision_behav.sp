* Behavioural stand-in for bias, core and stage2 in the decision bench, for tests only

.subckt bias ibias nbias ncas pcas ptrack vdd vss
Rbias ibias vss 60k
Rnbias nbias vss 1meg
Rncas ncas vss 1meg
Rpcas pcas vss 1meg
Rptrack ptrack vss 1meg
.ends bias

* input error with the inserted offset, as a voltage on o1
.subckt core inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmp cmp_b vdd vss
+ params: offset=0.15m
Eerror o1 vss value = {v(inp, vss) - v(inn, vss) + offset}
.ends core

* Integrator of gm over cc with a leak to mid-supply for a finite gain. The
* clamp stops it low above vss and high below vdd.
.subckt stage2 o1 out nbias fastv fastvb vdd vss
+ params: gm=0.4m cc=10p gain=1e7 low=0 high=0
Gcharge vss state value = {gm*(v(o1, vss) - (v(state, vss) - 0.5*v(vdd, vss))/gain)}
Cstate state vss {cc}
Bclamp state vss i = uramp(v(state, vss) - v(vdd, vss) + {high}) - uramp({low} - v(state, vss))
Eout out vss state vss 1
.ends stage2

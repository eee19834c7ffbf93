* Behavioural stand-in for majtrim with a known monitor error, for tests only

.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
+ params: idd=200u shift=-3u level=0.8 error=0.02

* monitor mode moves the supply current by shift and reads nbias off by error
Bmon bmon vss v = 0.5 + 0.5*tanh(50*(v(mon, vss) - 0.5*v(dvdd, vss)))
Vnbias nbias vss {level}
Bpin pin vss v = v(bmon)*{level}*(1 + {error})
Rpin pin atest 10
Ivdd vdd vss {idd}
Bshift vdd vss i = {shift}*v(bmon)

* buffer, and the nodes that the benches preset
Eout out vss inp vss 1
Rsense sense vss 1g
Rinn inn vss 1g
Rtout tout vss 1g
Idvdd dvdd vss 1u
Rbias ibias vss 60k
.ends majtrim

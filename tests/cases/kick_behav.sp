* Behavioural stand-in for majtrim with known bridge kicks, for tests only

.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
+ params: entry_high=12u entry_low=7u exit_high=40u exit_low=25u reach=1 fade=100n late=0 lag=200n

* register inputs
Bhigh high vss v = 0.5 + 0.5*tanh(50*(v(code5, vss) - 0.5*v(dvdd, vss)))
Bcmp bcmp vss v = 0.5 + 0.5*tanh(50*(v(cmp, vss) - 0.5*v(dvdd, vss)))

* Comparator mode rails the output by code, buffer mode follows inp. With
* reach below 1 the output stops short of its rail.
Bdrive drive vss v = v(inp, vss) + {reach}*v(bcmp)*(v(high)*v(vdd, vss) - v(inp, vss))
Rdrive drive out 100

* Each mode change pulls a current from inp, largest at the change and fading
* with the time constant fade, so each kick peaks at its parameter.
Rphase bcmp phase 1k
Cphase phase vss {fade/1k}
Bkick inp vss i = max(v(bcmp) - v(phase), 0)*({entry_high}*v(high) + {entry_low}*(1 - v(high)))
+ + max(v(phase) - v(bcmp), 0)*({exit_high}*v(high) + {exit_low}*(1 - v(high)))

* A late kick, off by default: a narrow pulse of peak late at a self-timed edge
* lag after each mode change, away from the drive's breakpoints, fading with the
* time constant fade.
Rlag bcmp lagged 1k
Clag lagged vss {lag/1k}
Bedge edge vss v = 0.5 + 0.5*tanh(1e5*(v(lagged, vss) - 0.5))
Redge edge edge_slow 1k
Cedge edge_slow vss {fade/1k}
Blate inp vss i = {late}*abs(v(edge, vss) - v(edge_slow, vss))

* pins and nodes that the benches preset
Rsense sense vss 1g
Rinn inn vss 1g
Rtout tout vss 1g
Ratest atest vss 1g
Ivdd vdd vss 200u
Idvdd dvdd vss 1u
Rbias ibias vss 60k
.ends majtrim

* Behavioural stand-in for majtrim with known range-change glitches, for tests only

.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
+ params: offset_normal=0.14m offset_fast=0.30m kick_fast=20m kick_normal=20m fade=1u
+ tail=0 slow=50u stuck=0 drop6=5m drop7=4m hold6=0 hold7=0 float7=0

* range bit at vdd level; with stuck=1 it never leaves the normal range
Bfastv fastv vss v = (1 - {stuck})*v(vdd, vss)*(0.5 + 0.5*tanh(50*(v(fast, vss) - 0.5*v(dvdd, vss))))
Bbit bit vss v = v(fastv, vss)/v(vdd, vss)

* Each change kicks the output by its parameter, fading with the time constant
* fade, on top of each range's own offset and an optional slow tail from t = 0.
Rphase bit phase 1k
Cphase phase vss {fade/1k}
Bdrive drive vss v = v(inp, vss) + {offset_normal} + ({offset_fast} - {offset_normal})*v(bit)
+ + {kick_fast}*max(v(bit) - v(phase), 0) - {kick_normal}*max(v(phase) - v(bit), 0)
+ + {tail}*exp(-time/{slow})
Rdrive drive out 100

* sources of the sections: held at out plus an error, or tied near a rail
Bsix six vss v = v(bit)*(v(vdd, vss) - {drop6}) + (1 - v(bit))*(v(out, vss) + {hold6})
Bseven seven vss v = v(bit)*({drop7} + {float7}) + (1 - v(bit))*(v(out, vss) + {hold7})
xstage2 six seven range_sections

* pins that the benches preset
Rsense sense vss 1g
Rinn inn vss 1g
Rtout tout vss 1g
Ratest atest vss 1g
Ivdd vdd vss 200u
Idvdd dvdd vss 1u
Rbias ibias vss 60k
.ends majtrim

.subckt range_sections six seven
Rsix six s6f 1k
Rseven seven s7f 1k
.ends range_sections

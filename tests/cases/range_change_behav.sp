* Behavioural stand-in for majtrim with known range-change glitches, for tests only

.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
+ params: offset_normal=0.14m offset_fast=0.30m kick_fast=20m kick_normal=20m fade=1u
+ tail=0 slow=50u stuck=0 drop6=5m drop7=4m hold6=0 hold7=0 float7=0
+ sag6=0 floor7=0 ceiling7=10 stuck_cmp=0

* range bit at vdd level; with stuck=1 it never leaves the normal range
Bfastv fastv vss v = (1 - {stuck})*v(vdd, vss)*(0.5 + 0.5*tanh(50*(v(fast, vss) - 0.5*v(dvdd, vss))))
Bbit bit vss v = v(fastv, vss)/v(vdd, vss)

* comparator mode, with stuck_cmp=1 it never opens the loop; a code above 32
* rails the output high
Bcmpbit cmpbit vss v = (1 - {stuck_cmp})*(0.5 + 0.5*tanh(50*(v(cmp, vss) - 0.5*v(dvdd, vss))))
Bcode code vss v = (32*v(code5, vss) + 16*v(code4, vss) + 8*v(code3, vss) + 4*v(code2, vss)
+ + 2*v(code1, vss) + v(code0, vss))/v(dvdd, vss)
Brail rail vss v = v(vdd, vss)*(0.5 + 0.5*tanh(20*(v(code) - 32.5)))

* Each change kicks the output by its parameter, fading with the time constant
* fade, on top of each range's own offset and an optional slow tail from t = 0.
Rphase bit phase 1k
Cphase phase vss {fade/1k}
Bdrive drive vss v = (1 - v(cmpbit))*(v(inp, vss) + {offset_normal} + ({offset_fast} - {offset_normal})*v(bit)
+ + {kick_fast}*max(v(bit) - v(phase), 0) - {kick_normal}*max(v(phase) - v(bit), 0)
+ + {tail}*exp(-time/{slow})) + v(cmpbit)*v(rail)
Rdrive drive out 100

* The added driver's gate, held at vdd or following o1, and the sink's source,
* held at out or tied near vss, each with an error. A gate whose pull-up lets
* go in comparator mode sags by sag6. A source hold with only its PMOS half
* stops at floor7 above vss, and one with only its NMOS half at ceiling7.
Bo1 o1 vss v = v(vdd, vss) - 0.9
Bsix six vss v = v(bit)*(v(o1, vss) - {drop6}) + (1 - v(bit))*(v(vdd, vss) - {hold6} - {sag6}*v(cmpbit))
Bseven seven vss v = v(bit)*({drop7} + {float7})
+ + (1 - v(bit))*min(max(v(out, vss) + {hold7}, {floor7}), {ceiling7})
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
Rsix six g6f 1k
Rseven seven s7f 1k
.ends range_sections

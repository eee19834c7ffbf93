* Behavioural stand-in for majtrim, for tests only

.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
+ params: offset=0.7m step=0.26m gbw=5meg ratio=1.398 gain=1e7 fast_offset=0 fast_slope=0 fast_tau=1u

* register inputs
Bbit5 b5 vss v = 0.5 + 0.5*tanh(50*(v(code5, vss) - 0.5*v(dvdd, vss)))
Bbit4 b4 vss v = 0.5 + 0.5*tanh(50*(v(code4, vss) - 0.5*v(dvdd, vss)))
Bbit3 b3 vss v = 0.5 + 0.5*tanh(50*(v(code3, vss) - 0.5*v(dvdd, vss)))
Bbit2 b2 vss v = 0.5 + 0.5*tanh(50*(v(code2, vss) - 0.5*v(dvdd, vss)))
Bbit1 b1 vss v = 0.5 + 0.5*tanh(50*(v(code1, vss) - 0.5*v(dvdd, vss)))
Bbit0 b0 vss v = 0.5 + 0.5*tanh(50*(v(code0, vss) - 0.5*v(dvdd, vss)))
Bcmp bcmp vss v = 0.5 + 0.5*tanh(50*(v(cmp, vss) - 0.5*v(dvdd, vss)))
Bmon bmon vss v = 0.5 + 0.5*tanh(50*(v(mon, vss) - 0.5*v(dvdd, vss)))
Bfast bfast vss v = 0.5 + 0.5*tanh(50*(v(fast, vss) - 0.5*v(dvdd, vss)))

* offset at the present code; comparator mode takes half a step off,
* as the extra unit into fold_a does in the transistor DAC
Bcode code vss v = 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
Btrim trim vss v = {offset} + v(range) + (v(code) - 31.5)*{step} - 0.5*{step}*v(bcmp)

* the fast range adds fast_offset and fast_slope times the input's distance
* from 1.7 V, which settle with fast_tau after a range change or an input step
Bchange change vss v = ({fast_offset} + {fast_slope}*(v(inp, vss) - 1.7))*v(bfast)
Rrange change range 1k
Crange range vss {fast_tau/1k}

* unity-gain loop, integrator and second pole
* The second pole sits at ratio times the loop's crossover, which fixes the
* damping at 0.5*sqrt(ratio), so ratio = 1.398 gives 10% overshoot.
Gerror vss n1 value = {1m*(v(inp, vss) + v(trim, vss) - v(sense, vss))}
Rintegrator n1 vss {gain/1m}
Cintegrator n1 vss {1m/(6.283185307*gbw)}
Gpole vss n2 n1 vss 1m
Rpole n2 vss 1k
Cpole n2 vss {1/(1k*6.283185307*gbw*ratio)}
Eout out vss n2 vss 1

* comparator and monitor
Btout tout vss v = v(bcmp)*v(vdd, vss)*(0.5 + 0.5*tanh(v(trim, vss)/1u))
Batest atest vss v = v(bmon)*0.8
Rsense sense vss 1g

* inner nodes that the benches preset
Rinn inn vss 1g
xshift vss standin_shift

* supplies and bias
Ivdd vdd vss 347u
Idvdd dvdd vss 1u
Rbias ibias vss 60k
.ends majtrim

.subckt standin_shift vss
xdetect vss standin_detect
Rhold hold vss 1meg
.ends standin_shift

.subckt standin_detect vss
Rdetect detect vss 1meg
Rdetect_b detect_b vss 1meg
.ends standin_detect

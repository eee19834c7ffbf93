* lvlshift: register outputs to vdd levels, held at the reset value while dvdd is low

.subckt lvlshift code5 code4 code3 code2 code1 code0 cmp mon fast c5 c4 c3 c2 c1 c0
+ c5b c4b c3b c2b c1b c0b cmpv cmpvb monv monvb fastv fastvb dvdd vdd vss

xdetect dvdd hold vdd vss dvdd_detect

* reset code 32, buffer mode, normal range
xbit5 code5 c5 c5b vss hold dvdd vdd vss shifter
xbit4 code4 c4 c4b hold vss dvdd vdd vss shifter
xbit3 code3 c3 c3b hold vss dvdd vdd vss shifter
xbit2 code2 c2 c2b hold vss dvdd vdd vss shifter
xbit1 code1 c1 c1b hold vss dvdd vdd vss shifter
xbit0 code0 c0 c0b hold vss dvdd vdd vss shifter
xbit_cmp cmp cmpv cmpvb hold vss dvdd vdd vss shifter
xbit_mon mon monv monvb hold vss dvdd vdd vss shifter
xbit_fast fast fastv fastvb hold vss dvdd vdd vss shifter

.ends lvlshift

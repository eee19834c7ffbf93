* Majtrim precision buffer
.subckt majtrim vdd vss dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast
xshift code5 code4 code3 code2 code1 code0 cmp mon fast c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b
+ cmpv cmpvb monv monvb fastv fastvb dvdd vdd vss lvlshift
xbias ibias nbias ncas pcas ptrack vdd vss bias
xcore inp inn o1 nbias ncas pcas ptrack c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b cmpv cmpvb vdd vss core
xstage2 o1 out nbias fastv fastvb vdd vss stage2
xtest sense inp inn out tout nbias ptrack atest cmpv cmpvb monv monvb vdd vss testnet
XCP1 inn vss cparasitic c=30f
XCP2 inp vss cparasitic c=30f
.ends majtrim

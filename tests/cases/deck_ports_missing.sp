Port check case: an instance of a subcircuit that no cell defines

xbias ibias nbias ncas pcas ptrack vdd 0 bias
xstage3 o1 out nbias fastv fastvb vdd 0 stage3

.end

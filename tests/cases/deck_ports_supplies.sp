Port check case: a shifter inside the deck's own subcircuit with vdd and vss swapped

xshifted in out out_b dvdd vdd 0 shifted

.subckt shifted in out out_b dvdd vdd vss
xbit in out out_b hold low dvdd vss vdd shifter
Rhold hold vss 1meg
Rlow low vss 1meg
.ends shifted

.end

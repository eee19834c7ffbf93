* Majtrim loop: trim codes loaded serially through the register RTL in Icarus

xdut vdd 0 dvdd ibias inp out out tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdd ibias 10u

* bridge source, load and the tester's pins
Vsource source 0 1.7
Rsource source inp 1k
Cload out 0 10p
Rtout tout 0 10meg
Ctout tout 0 20p
Ratest atest 0 10meg

* Tester at 10 MHz. A load is 9 shift cycles and a strobe cycle, with sdi and
* sle moved 5 ns after the falling sclk edge, as the register's constraints
* state, first bit first (fast, cmp, mon, code5 to code0). Words: code 0, code 63,
* then code 32, 33 and 31 with cmp, then code 32 with fast in buffer mode.
* Only the pins are read after the last strobe, and the run stops 250 ns after
* it. The amplifier's recovery from comparator mode would add a tenth to the
* run's cost.
.param period=100n
.param load1=16u load2=31u load3=46u load4=3.05m load5=4.06m load6=5.061m

* Reset falls at 20 ns and not at time zero, since a reset held low from the
* start gives the RTL no falling edge to act on.
Vreset reset 0 pwl(0 {dvdd} 20n {dvdd} 21n 0 1u 0 1.001u {dvdd})

* sclk, a burst of ten edges for each load
Vsclk1 sclk1 0 pulse(0 {dvdd} {load1+period/2} 1n 1n {period/2-1n} {period} 10)
Vsclk2 sclk2 sclk1 pulse(0 {dvdd} {load2+period/2} 1n 1n {period/2-1n} {period} 10)
Vsclk3 sclk3 sclk2 pulse(0 {dvdd} {load3+period/2} 1n 1n {period/2-1n} {period} 10)
Vsclk4 sclk4 sclk3 pulse(0 {dvdd} {load4+period/2} 1n 1n {period/2-1n} {period} 10)
Vsclk5 sclk5 sclk4 pulse(0 {dvdd} {load5+period/2} 1n 1n {period/2-1n} {period} 10)
Vsclk6 sclk sclk5 pulse(0 {dvdd} {load6+period/2} 1n 1n {period/2-1n} {period} 10)

* sle, high over the tenth cycle of each load
Vsle1 sle1 0 pulse(0 {dvdd} {load1+9*period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsle2 sle2 sle1 pulse(0 {dvdd} {load2+9*period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsle3 sle3 sle2 pulse(0 {dvdd} {load3+9*period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsle4 sle4 sle3 pulse(0 {dvdd} {load4+9*period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsle5 sle5 sle4 pulse(0 {dvdd} {load5+9*period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsle6 sle sle5 pulse(0 {dvdd} {load6+9*period+period/20} 1n 1n {period-1n} {2*period} 1)

* sdi, the ones of each word: 0x03F, 0x0A0, 0x0A1, 0x09F, 0x120
Vsdi2 sdi2 0 pulse(0 {dvdd} {load2+3*period+period/20} 1n 1n {6*period-1n} {8*period} 1)
Vsdi3 sdi3 sdi2 pulse(0 {dvdd} {load3+period+period/20} 1n 1n {period-1n} {2*period} 2)
Vsdi4 sdi4 sdi3 pulse(0 {dvdd} {load4+period+period/20} 1n 1n {period-1n} {2*period} 2)
Vsdi4b sdi4b sdi4 pulse(0 {dvdd} {load4+8*period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsdi5 sdi5 sdi4b pulse(0 {dvdd} {load5+period+period/20} 1n 1n {period-1n} {2*period} 1)
Vsdi5b sdi5b sdi5 pulse(0 {dvdd} {load5+4*period+period/20} 1n 1n {5*period-1n} {8*period} 1)
Vsdi6 sdi sdi5b pulse(0 {dvdd} {load6+period/20} 1n 1n {period-1n} {3*period} 2)

* One threshold at dvdd/2, because an input passing through x would give the
* register two rising sclk edges (0 to x, x to 1).
Atester [reset sclk sdi sle] [reset_d sclk_d sdi_d sle_d] tester_levels
.model tester_levels adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* The register, compiled into the run folder at the start of .control.
* Port vectors run from the most significant bit.
Aregister [reset_d sclk_d sdi_d sle_d] [fast_d cmp_d mon_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ trimreg_rtl
.model trimreg_rtl d_cosim simulation="ivlng" sim_args=["trimreg_loop.vvp"]

* register outputs at dvdd levels with 1 ns edges, through 1 kohm
Aoutputs [fast_d cmp_d mon_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [fast_a cmp_a mon_a code5_a code4_a code3_a code2_a code1_a code0_a] register_levels
.model register_levels dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n
Rcmp cmp_a cmp 1k
Rmon mon_a mon 1k
Rfast fast_a fast 1k
Rcode5 code5_a code5 1k
Rcode4 code4_a code4 1k
Rcode3 code3_a code3 1k
Rcode2 code2_a code2 1k
Rcode1 code1_a code1 1k
Rcode0 code0_a code0 1k

.option method=gear reltol=1e-4

* From ground, Newton failed and ngspice fell back to a transient start, so
* Newton starts at the input level.
.nodeset v(out)=1.7 v(xdut.inn)=1.7

.control
save v(out) v(inp) v(tout) v(dvdd) v(vdd) v(fast) v(cmp) v(mon) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* d_cosim without its compiled file hung ngspice, so a failed compile ends the run.
shell iverilog -g2012 -o trimreg_loop.vvp $ROOT/tests/logic/trimreg_loop.sv $ROOT/rtl/trimreg.sv
if $shellstatus = 0
  tran 10n 5.0622m 0 1u
else
  echo "Error: the register RTL did not compile for d_cosim"
  quit 1
end

* buffer offsets late in each window, and once earlier to show they settled
compose late values 15u 30u 45u
compose early values 12u 27u 42u
let offsets = vector(3)
let drift = vector(3)
let window = 0
while window < 3
  let when = late[window]
  meas tran out_late find v(out) at=$&when
  meas tran inp_late find v(inp) at=$&when
  let when = early[window]
  meas tran out_early find v(out) at=$&when
  meas tran inp_early find v(inp) at=$&when
  let offsets[window] = out_late - inp_late
  let drift[window] = out_late - inp_late - out_early + inp_early
  let window = window + 1
end
let offset32 = offsets[0]
let offset0 = offsets[1]
let offset63 = offsets[2]
let step = (offset63 - offset0)/63

* range from the reset code, as the trim bench counts it
let up = abs(offset63 - offset32)
let down = abs(offset0 - offset32)
let range_mv = 1e3*up
if down < up
  let range_mv = 1e3*down
end
let settle_uv = 1e6*maximum(abs(drift))

* every pin against the word loaded: reset, 0x000, 0x03F, 0x0A0, 0x0A1, 0x09F, 0x120
meas tran logic find v(dvdd) at=1u
compose moments values 15u 30u 45u 3.04m 4.05m 5.06m 5.0621m
compose words values 32 0 63 160 161 159 288
let word_errors = 0
let state = 0
while state < 7
  let when = moments[state]
  let word = words[state]
  let bit = 8
  foreach pin fast cmp mon code5 code4 code3 code2 code1 code0
    meas tran level find v($pin) at=$&when
    let expected = floor(word/2^bit) - 2*floor(word/2^(bit + 1))
    if abs(level - expected*logic) > 0.1*logic
      let word_errors = word_errors + 1
      echo "pin $pin at $&when s is $&level V, expected bit $&expected"
    end
    let bit = bit - 1
  end
  let state = state + 1
end

* In comparator mode tout is high exactly when the buffer offset half a step
* below the code is positive. At code 32 that is a near tie for nominal devices
* (a few uV), too little to reach a rail within the 3 ms wait, so there tout is
* only judged by the side of the buffer-mode output it ends on. Codes 33 and 31
* sit a whole step either side and must reach the rail.
meas tran supply find v(vdd) at=1u
let below32_uv = 1e6*(offset32 - step/2)
let below33_uv = 1e6*(offset32 + step/2)
let below31_uv = 1e6*(offset32 - 3*step/2)
meas tran out_buffer find v(out) at=45u
meas tran tout32 find v(tout) at=3.04m
meas tran tout33 find v(tout) at=4.05m
meas tran tout31 find v(tout) at=5.06m
let tout_errors = 0
let tout32_move_v = tout32 - out_buffer
if tout32_move_v*below32_uv <= 0
  let tout_errors = tout_errors + 1
  echo "tout at code 32 ended on the wrong side of the buffer output"
end

* Comparisons stay inside if, since a bare < or > in let is a redirection.
let railed = 0
if below33_uv > 0
  if tout33 > 0.9*supply
    let railed = 1
  end
else
  if tout33 < 0.1*supply
    let railed = 1
  end
end
if railed eq 0
  let tout_errors = tout_errors + 1
  echo "tout at code 33 is $&tout33 V, off its rail"
end
let railed = 0
if below31_uv > 0
  if tout31 > 0.9*supply
    let railed = 1
  end
else
  if tout31 < 0.1*supply
    let railed = 1
  end
end
if railed eq 0
  let tout_errors = tout_errors + 1
  echo "tout at code 31 is $&tout31 V, off its rail"
end
let failures = word_errors + tout_errors

let offset0_mv = 1e3*offset0
let offset32_mv = 1e3*offset32
let offset63_mv = 1e3*offset63
echo "offset0_mv = $&offset0_mv"
echo "offset32_mv = $&offset32_mv"
echo "offset63_mv = $&offset63_mv"
echo "range_mv = $&range_mv"
echo "settle_uv = $&settle_uv"
echo "below32_uv = $&below32_uv"
echo "tout32_move_v = $&tout32_move_v"
echo "word_errors = $&word_errors"
echo "tout_errors = $&tout_errors"
echo "failures = $&failures"
.endc

.end

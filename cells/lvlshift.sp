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

* fast range
* The switch gates ramp over about 3 us, so that a range change moves its
* charges into the amplifier slowly enough for the loop to follow. The added
* sink turns on early in the fastv ramp and the added driver's gate switch late
* in the fastvb ramp, and over 1 us ramps that skew kicked out by 43 mV at tt.
* Each line is a long-L inverter fed by the shifter's opposite output, which
* keeps the reset hold (fastv low, fastvb high), into a cmim that sets most of
* the ramp. The headroom bench's operating point failed with the inverters on
* the switch gates alone.
xbit_fast fast fast_step fast_step_b hold vss dvdd vdd vss shifter
XMramp_v_p fastv fast_step_b vdd vdd sg13_hv_pmos w=0.6u l=25.8u ng=1   ; fastv rise, 3 us into 1.7 pF
XMramp_v_n fastv fast_step_b vss vss sg13_hv_nmos w=0.3u l=48u ng=1     ; fastv fall, 3 us into 1.7 pF
XCramp_v fastv vss cap_cmim w=31.6u l=31.6u                             ; 1.5 pF beside 0.2 pF of gate
XMramp_vb_p fastvb fast_step vdd vdd sg13_hv_pmos w=0.6u l=25.8u ng=1   ; fastvb rise, 3 us into 1.35 pF
XMramp_vb_n fastvb fast_step vss vss sg13_hv_nmos w=0.3u l=48u ng=1     ; fastvb fall, 3 us into 1.35 pF
XCramp_vb fastvb vss cap_cmim w=28.3u l=28.3u                           ; 1.2 pF beside 0.15 pF of gate

.ends lvlshift

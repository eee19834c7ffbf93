Majtrim loop gain with a Tian probe between out and sense
xdut vdd 0 dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bench current
vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

* input through the bridge's 1 kohm, 10 pF load
vsource source 0 1.4
rsource source inp 1k
cload out 0 10p

* code 32, buffer mode, from register drivers
vcode5 drive5 0 {dvdd}
rcode5 drive5 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp 0 cmp 1k
rmon 0 mon 1k
rfast 0 fast 1k

* probe: voltage in series from out to sense, current into out
vprobe sense out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
* Each level has its own measure names, because a failed measure keeps the
* value of an earlier one with the same name. The rows judge both levels, so
* each figure is printed once for each.
alter vsource dc = 1.4
ac dec 20 10m 1g
let va = v(out)
let ia = -i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10m 1g
let vb = v(out)
let ib = -i(vprobe)
let h = (ac1.va*(ib-1) - vb*ac1.ia)/(vb*ac1.ia - (ac1.va+1)*(ib-1))
let loop = h*(1-ib)/(1+ib*h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_low when loop_db=0 fall=1
meas ac phase_low find loop_deg at=ugf_low
let gain_low_db = loop_db[0]
let ugf_low_mhz = ugf_low/1e6
let pm_low = 180 + phase_low
wrdata loop_low.txt loop_db loop_deg
echo "input 1.4 V"
echo "dc_gain_db = $&gain_low_db"
echo "ugf_mhz = $&ugf_low_mhz"
echo "pm_deg = $&pm_low"

alter vsource dc = 2.0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10m 1g
let va = v(out)
let ia = -i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10m 1g
let vb = v(out)
let ib = -i(vprobe)
let h = (ac3.va*(ib-1) - vb*ac3.ia)/(vb*ac3.ia - (ac3.va+1)*(ib-1))
let loop = h*(1-ib)/(1+ib*h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_high when loop_db=0 fall=1
meas ac phase_high find loop_deg at=ugf_high
let gain_high_db = loop_db[0]
let ugf_high_mhz = ugf_high/1e6
let pm_high = 180 + phase_high
echo "input 2.0 V"
echo "dc_gain_db = $&gain_high_db"
echo "ugf_mhz = $&ugf_high_mhz"
echo "pm_deg = $&pm_high"
.endc
.end

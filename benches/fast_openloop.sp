Majtrim fast range loop gain with a Tian probe, 20, 14 and 10 pF at both input levels
xdut vdd 0 dvdd ibias inp out sense tout atest code5 code4 code3 code2 code1 code0 cmp mon fast majtrim
.include cells/majtrim.sp

* supplies and bench current
vsupply vdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ibias vdd ibias 10u

* input through the bridge's 1 kohm, load set per case
vsource source 0 1.4
rsource source inp 1k
cload out 0 20p

* code 32, buffer mode, fast range
vcode5 drive5 0 {dvdd}
rcode5 drive5 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp 0 cmp 1k
rmon 0 mon 1k
vfast drivefast 0 {dvdd}
rfast drivefast fast 1k

* probe: voltage in series from out to sense, current into out
vprobe sense out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* Newton starts at the input level and with the dvdd detector near ground, as
* in the trim bench. On the schematic core at ss_cold it still found no point,
* and ngspice's transient start with its default steps failed for two of the
* twelve analyses; at 10 ns steps over 20 us it finished for all of them.
.nodeset v(out)=1.4 v(xdut.inn)=1.4
.nodeset v(xdut.xshift.xdetect.detect)=0 v(xdut.xshift.xdetect.detect_b)={vdd} v(xdut.xshift.hold)=0

.control
optran 1 1 1 10n 20u 0

* Each case has its own measure names, because a failed measure keeps the
* value of an earlier one with the same name. An analysis that fails leaves
* the last case's plot current, so every plot goes before each case, and a
* case that measures nothing stops the deck.
set levels = ( 1.4 1.4 1.4 2.0 2.0 2.0 )
set loads = ( 20p 14p 10p 20p 14p 10p )
set cases = ( c20_low c14_low c10_low c20_high c14_high c10_high )
foreach index 1 2 3 4 5 6
  set case = $cases[$index]
  destroy all
  let ugf_mhz = -1
  let pm = -1
  alter vsource dc = $levels[$index]
  alter cload = $loads[$index]

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10m 1g
  set voltage_run = $curplot
  let va = v(out)
  let ia = -i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10m 1g
  let vb = v(out)
  let ib = -i(vprobe)
  let h = ({$voltage_run}.va*(ib-1) - vb*{$voltage_run}.ia)/(vb*{$voltage_run}.ia - ({$voltage_run}.va+1)*(ib-1))
  let loop = h*(1-ib)/(1+ib*h)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_{$case} when loop_db=0 fall=1
  meas ac phase_{$case} find loop_deg at=ugf_{$case}
  let ugf_mhz = ugf_{$case}/1e6
  let pm = 180 + phase_{$case}
  if ugf_mhz < 0
    echo "fast_openloop: no crossing measured for case $case"
    quit 1
  end
  wrdata loop_{$case}.txt loop_db loop_deg
  echo "case $case: load $loads[$index] F, input $levels[$index] V"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
end
.endc
.end

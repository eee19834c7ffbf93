Majtrim stage 1 into a shorted o1, and stage 2's operating points in both ranges

xbias ibias nbias ncas pcas ptrack vdd 0 bias
xcore inp inn o1 nbias ncas pcas ptrack vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd 0 core
xstage2 o1s out nbias fastv fastvb vdd 0 stage2
xtest sense inp inn out tout nbias ptrack atest 0 vdd 0 vdd vdd 0 testnet
XCP1 inn 0 cparasitic c=30f
XCP2 inp 0 cparasitic c=30f

* supply, bench current, the bridge's 1 kohm
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vsource source 0 1.4
rsource source inp 1k
cload out 0 20p
rtout tout 0 10meg
ratest atest 0 10meg

* range, normal first
vfastv fastv 0 0
vfastvb fastvb 0 {vdd}

* o1 shorted for AC only, and the loop opened at sense for AC only
vshort o1 o1s dc 0 ac 0
cshort o1s 0 1u
vloop sense out dc 0 ac 0
.nodeset v(out)=1.4 v(inn)=1.4 v(sense)=1.4 v(o1)=2.4 v(o1s)=2.4

* Cc's and Rz's own values at the corner, on copies of their devices
vcap cap 0 dc 0 ac 0
XCAP cap 0 cap_cmim w={cc_side} l={cc_side}
ishort 0 rshort dc 1u
XRSHORT rshort 0 0 rppd w={rz_width} l=10u
ilong 0 rlong dc 1u
XRLONG rlong 0 0 rppd w={rz_width} l=30u

.control
set wr_singlescale
set wr_vecnames

* the supply's value as text, since each analysis opens a new plot
op
let supply_value = v(vdd)
set supply = "$&supply_value"
let resistance = v(rshort)/1u
echo "rppd_10um = $&resistance"
let resistance = v(rlong)/1u
echo "rppd_30um = $&resistance"

foreach level 1.4 2.0
  set tag = high
  if $level < 1.7
    set tag = low
  end
  alter vsource dc = $level

  * transfer from sense, and stage 1's own admittance at o1
  alter vloop acmag = 1
  alter vshort acmag = 0
  alter vcap acmag = 1
  ac dec 20 100k 1g
  let y21 = i(vshort)/v(sense)
  let ysense = i(vloop)/v(sense)
  let ycap = -i(vcap)
  wrdata transfer_{$tag}.txt real(y21) imag(y21) real(ysense) imag(ysense) imag(ycap)
  alter vloop acmag = 0
  alter vshort acmag = 1
  alter vcap acmag = 0
  ac dec 20 100k 1g
  let y22 = -i(vshort)
  wrdata output_{$tag}.txt real(y22) imag(y22)

  * stage 2 in each range
  foreach fast 0 1
    if $fast = 1
      alter vfastv dc = $supply
      alter vfastvb dc = 0
    end
    op
    let voltage = v(o1)
    echo "o1_{$tag}_{$fast} = $&voltage"
    foreach device xm6 xm6f xg6fp xu6f xzp
      foreach parameter gm gds cgg cgs cgd cgsol cgdol cjs cjd
        let value = @n.xstage2.{$device}.nsg13_hv_pmos[{$parameter}]
        echo "{$device}_{$parameter}_{$tag}_{$fast} = $&value"
      end
    end
    foreach device xg6fn xm7 xm7f xzn
      foreach parameter gm gds cgg cgs cgd cgsol cgdol cjs cjd
        let value = @n.xstage2.{$device}.nsg13_hv_nmos[{$parameter}]
        echo "{$device}_{$parameter}_{$tag}_{$fast} = $&value"
      end
    end
  end
  alter vfastv dc = 0
  alter vfastvb dc = $supply
end
.endc
.end

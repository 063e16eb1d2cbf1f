Phase select bench
.include $ROOT/circuits/clock/phase_select.spice

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* Delay-line taps 125 ps apart, with starved-stage edges
* ckd225 and ckd315 come from inverting stages, so they fall where their phase rises.
vt0 src0 0 pulse(0 {vdd} 1n 100p 100p 400p 1n)
vt225 src225 0 pulse({vdd} 0 1.125n 100p 100p 400p 1n)
vt90 src90 0 pulse(0 {vdd} 1.25n 100p 100p 400p 1n)
vt315 src315 0 pulse({vdd} 0 1.375n 100p 100p 400p 1n)
rt0 src0 ckd0 200
rt225 src225 ckd225 200
rt90 src90 ckd90 200
rt315 src315 ckd315 200

* Byte load on each tap, eight more selector inputs and 150 um of route
ct0 ckd0 0 46f
ct225 ckd225 0 46f
ct90 ckd90 0 46f
ct315 ckd315 0 46f

* Selection and enable
* Phase p is held from 8 ns x p to 8 ns x (p + 1)
vsel0 sel0 0 pulse(0 {vdd} 8n 40p 40p 7.96n 16n)
vsel1 sel1 0 pulse(0 {vdd} 16n 40p 40p 15.96n 32n)
vsel2 sel2 0 pulse(0 {vdd} 32n 40p 40p 31.96n 64n)
ven ck_en 0 {vdd}

xdut ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd vss phase_select

* Trim stage inputs
cp ckp 0 6f
cn ckn 0 6f

.tran 2p 66n

.control
run
echo "phase_select: stepping the eight phases"
let delays = vector(8)
let spacings = vector(8)
let p = 0
while p < 8

  * Time ckp against its tap phase, which rises at 6.05 ns + 8 ns x p + p x 125 ps
  let tphase = 6.05e-9 + 8e-9 * p + p * 125e-12
  meas tran tp when v(ckp)=v(half) rise=1 from=$&tphase
  meas tran tn when v(ckn)=v(half) rise=1 from=$&tp
  let delay = tp - tphase
  let spacing = tn - tp
  let delays[p] = delay
  let spacings[p] = spacing
  echo "phase_select: phase $&p delay $&delay ckn after ckp $&spacing"
  let p = p + 1
end

let select_skew = vecmax(delays) - vecmin(delays)
let insertion_delay = mean(delays)
let spacing_error = vecmax(abs(spacings - 500e-12))
meas tran supply_current avg i(vdd) from=4n to=8n
let power = -supply_current * v(vdd)[0]
print select_skew insertion_delay spacing_error power
.endc
.end

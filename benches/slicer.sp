StrongARM slicer offset search
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice

.param vin=0 common=0.75

* supply
vsupply vdd 0 {vdd}

* clock through 50 ohm, 40 ps edges
vclock clock_source 0 pulse(0 {vdd} 200p 40p 40p 2n 4n)
rclock clock_source clock 50

* inputs through equal source impedances, so that kick-back adds no offset of its own
vpositive positive_source 0 dc {common*vdd + vin/2}
rpositive positive_source inp 25
vnegative negative_source 0 dc {common*vdd - vin/2}
rnegative negative_source inn 25

* slicer and its latch
xslicer inp inn clock outp outn vdd 0 strongarm
xlatch outn outp q qb vdd 0 sr_latch

.control
set bound_mv = 80
set steps = 9
set worst = 0

* Search at the data threshold (0.75 VDD) and at the ZQ reference (VDD/2)
foreach common 0.75 0.5
  echo "slicer: offset search at $common VDD"
  alterparam common = $common

  * check that the bounds decide both ways
  alterparam vin = {$bound_mv * 1e-3}
  reset
  tran 1p 1n
  let share = v(q)[length(v(q)) - 1] / v(vdd)[0]
  set high_side = "$&share"
  destroy all
  alterparam vin = {-$bound_mv * 1e-3}
  reset
  tran 1p 1n
  let share = v(q)[length(v(q)) - 1] / v(vdd)[0]
  set low_side = "$&share"
  destroy all

  * bisect between them, or report the bound when the search cannot bracket
  if ($high_side gt 0.5) & ($low_side lt 0.5)
    set low = -$bound_mv
    set high = $bound_mv
    repeat $steps
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      alterparam vin = {$middle * 1e-3}
      reset
      tran 1p 1n
      let share = v(q)[length(v(q)) - 1] / v(vdd)[0]
      set decided = "$&share"
      destroy all
      if $decided gt 0.5
        set high = $middle
      else
        set low = $middle
      end
    end
    let offset = ($low + $high) / 2
  else
    echo "slicer: the decision does not change sign within $bound_mv mV"
    let offset = $bound_mv
  end
  let magnitude = abs(offset)
  echo "offset_signed_mv_at_$common = $&offset"
  if magnitude gt $worst
    set worst = "$&magnitude"
  end
end

echo "offset_mv = $worst"
.endc
.end

DLL duty detector residual after a swapped pair
.include $ROOT/circuits/clock/dll_duty_detector.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice

* The selected tap is high for half a period plus duty (ps). Selection 0 picks CKD0 and 1 picks CKD225.
.param duty=0
.param selection=0
.param period=1n
.param edge=100p
.param tau=125p
.param extra0={(1-selection)*duty*1p}
.param extra225={selection*duty*1p}

* supply
vsupply vdd 0 {vdd}

* Taps
* Each tap comes from a 100 ps edge behind 1 kohm into 100 fF, close to a starved stage driving the byte's tap load.
vck0 src0 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge+extra0} {period})
vck225 src225 0 pulse({vdd} 0 {tau} {edge} {edge} {period/2-edge-extra225} {period})
vck90 src90 0 pulse(0 {vdd} {2*tau} {edge} {edge} {period/2-edge} {period})
vck315 src315 0 pulse({vdd} 0 {3*tau} {edge} {edge} {period/2-edge} {period})
rck0 src0 ckd0 1k
rck225 src225 ckd225 1k
rck90 src90 ckd90 1k
rck315 src315 ckd315 1k
cw0 ckd0 0 100f
cw225 ckd225 0 100f
cw90 ckd90 0 100f
cw315 ckd315 0 100f

* Four swapped pairs, 16 ns apart, each a quarter period later in the read clock than the last
vstrobe strobe_src 0 pwl(0 0 100.000n 0 100.050n {vdd} 102.050n {vdd} 102.100n 0 116.000n 0 116.050n {vdd} 118.050n {vdd} 118.100n 0 132.250n 0 132.300n {vdd} 134.300n {vdd} 134.350n 0 148.250n 0 148.300n {vdd} 150.300n {vdd} 150.350n 0 164.500n 0 164.550n {vdd} 166.550n {vdd} 166.600n 0 180.500n 0 180.550n {vdd} 182.550n {vdd} 182.600n 0 196.750n 0 196.800n {vdd} 198.800n {vdd} 198.850n 0 212.750n 0 212.800n {vdd} 214.800n {vdd} 214.850n 0)
rstrobe strobe_src strobe 200
vswap swap_src 0 pwl(0 0 108.000n 0 108.050n {vdd} 124.000n {vdd} 124.050n 0 140.250n 0 140.300n {vdd} 156.250n {vdd} 156.300n 0 172.500n 0 172.550n {vdd} 188.500n {vdd} 188.550n 0 204.750n 0 204.800n {vdd} 220.750n {vdd} 220.800n 0)
rswap swap_src swap 200
vselect select_src 0 {selection*vdd}
rselect select_src tap_sel 200

xdut ckd0 ckd225 tap_sel swap strobe high vdd 0 dll_duty_detector
xload90 ckd90 vdd 0 dll_duty_detector_load
xload315 ckd315 vdd 0 dll_duty_detector_load

* Filters start at their expected level
.ic v(xdut.filter_high)={vdd*(0.5+duty*1p/period)} v(xdut.middle0)={vdd*(0.5+extra0/period)}
+ v(xdut.middle225)={vdd*(0.5+extra225/period)} v(xload90.middle)={vdd/2} v(xload315.middle)={vdd/2}
+ v(xdut.filter_low)={vdd/2} v(xdut.reference_middle)={vdd/2}

.control
setplot const
let results = vector(4) * 0

* Bisect eight crossings, four strobe phases with swap low and high, for each selection
* A run at one duty decides all eight strobes, so crossings that share a midpoint share the run.
foreach selection 0 1
  setplot const
  let lows = vector(8) * 0 - 4
  let highs = vector(8) * 0 + 4
  let decisions = vector(8) * 0
  let runs = 0
  alterparam selection = $selection
  foreach step 1 2 3 4 5 6 7
    setplot const
    let pending = vector(8) * 0 + 1
    let next = 0
    while next lt 8
      let trial = (lows[next] + highs[next]) / 2
      set trial = "$&trial"
      alterparam duty = $trial
      reset
      echo "selection $selection, step $step: duty 500 ps plus $trial ps"
      tran 10p 216.750n 90n 10p
    meas tran decision0 find v(high) at=103.000n
    meas tran decision1 find v(high) at=119.000n
    meas tran decision2 find v(high) at=135.250n
    meas tran decision3 find v(high) at=151.250n
    meas tran decision4 find v(high) at=167.500n
    meas tran decision5 find v(high) at=183.500n
    meas tran decision6 find v(high) at=199.750n
    meas tran decision7 find v(high) at=215.750n
      let half_supply = v(vdd)[0] / 2
      set half = "$&half_supply"
    let const.decisions[0] = decision0
    let const.decisions[1] = decision1
    let const.decisions[2] = decision2
    let const.decisions[3] = decision3
    let const.decisions[4] = decision4
    let const.decisions[5] = decision5
    let const.decisions[6] = decision6
    let const.decisions[7] = decision7
      setplot const
      let runs = runs + 1
      let j = 0
      while j lt 8
        let middle = (lows[j] + highs[j]) / 2
        if pending[j] and abs(middle - trial) lt 1e-9
          let pending[j] = 0
          let above = decisions[j] gt $half
          let crossed = j - 2 * floor(j / 2)
          if above = not crossed
            let highs[j] = trial
          else
            let lows[j] = trial
          end
        end
        let j = j + 1
      end
      let next = 8
      let j = 7
      while j ge 0
        if pending[j]
          let next = j
        end
        let j = j - 1
      end
      destroy all
    end
  end

  * Null of each phase, mean of its two crossings
  setplot const
  let nulls = vector(4) * 0
  let k = 0
  while k lt 4
    let nulls[k] = (lows[2*k] + highs[2*k] + lows[2*k+1] + highs[2*k+1]) / 4
    let k = k + 1
  end
  let worst = vecmax(abs(nulls))
  let spread = vecmax(nulls) - vecmin(nulls)
  let band = abs(lows[0] + highs[0] - lows[1] - highs[1]) / 4
  let null0 = nulls[0]
  let null250 = nulls[1]
  let null500 = nulls[2]
  let null750 = nulls[3]
  echo "null_phase0_ps_sel$selection = $&null0"
  echo "null_phase250_ps_sel$selection = $&null250"
  echo "null_phase500_ps_sel$selection = $&null500"
  echo "null_phase750_ps_sel$selection = $&null750"
  echo "null_spread_ps_sel$selection = $&spread"
  echo "offset_band_ps_sel$selection = $&band"
  echo "runs_sel$selection = $&runs"
  let results[2*$selection] = worst
  let results[2*$selection+1] = spread
end

let residual_ps = max(results[0], results[2])
let spread_ps = max(results[1], results[3])
echo "null_spread_ps = $&spread_ps"
echo "residual_ps = $&residual_ps"
.endc
.end

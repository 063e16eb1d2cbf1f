DLL phase detector residual after a swapped pair, ports only
.include $ROOT/circuits/clock/dll_phase_detector.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice

* Stage delay is 125 ps plus delta (ps), and the strobe sits at phase (ps) after a CKD0 rising edge.
.param delta=0
.param phase=0
.param tau={125p+delta*1p}
.param period=1n
.param edge=100p

* Clock origin
* The taps start in the state 190 ps before a CKD0 rising edge, where both mixers give the same level, so both filters
* leave the same rail together. Only their common level settles before the first strobe, because the filters match.
.param first=190p
.param strobe_at={100n+first+phase*1p}

* supply
vsupply vdd 0 {vdd}

* Taps at the set stage delay
* Each tap comes from a 100 ps edge behind 1 kohm, close to a starved stage driving its tap load.
* CKD315 is written as a rising pulse half a period early, which is the same clock, so that it starts low.
vck0 src0 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
vck225 src225 0 pulse({vdd} 0 {first+tau} {edge} {edge} {period/2-edge} {period})
vck90 src90 0 pulse(0 {vdd} {first+2*tau} {edge} {edge} {period/2-edge} {period})
vck315 src315 0 pulse(0 {vdd} {first+3*tau-period/2} {edge} {edge} {period/2-edge} {period})
rck0 src0 ckd0 1k
rck225 src225 ckd225 1k
rck90 src90 ckd90 1k
rck315 src315 ckd315 1k
cw0 ckd0 0 20f
cw225 ckd225 0 20f
cw90 ckd90 0 20f
cw315 ckd315 0 20f

* Strobe pair, 64 ns apart, swap toggled between them
vstrobe strobe_src 0 pulse(0 {vdd} {strobe_at} 50p 50p 2n 64n)
rstrobe strobe_src strobe 200
vswap swap_src 0 pulse(0 {vdd} {strobe_at+32n} 50p 50p 200n 400n)
rswap swap_src swap 200

xdut ckd0 ckd90 ckd225 ckd315 swap strobe up vdd 0 dll_phase_detector

.control
set stop_time = 170n

* Bisect both crossings
* Each run takes one decision with swap low and one with swap high, so the two crossings are searched side by side.
set low_straight = -4
set high_straight = 4
set low_crossed = -4
set high_crossed = 4
set runs = 0
foreach step 1 2 3 4 5 6
  let middle_straight = ($low_straight + $high_straight) / 2
  let middle_crossed = ($low_crossed + $high_crossed) / 2
  set trial_straight = "$&middle_straight"
  set trial_crossed = "$&middle_crossed"
  set kinds = ( 1 2 )
  if middle_crossed eq middle_straight
    set kinds = 0
  end
  foreach kind $kinds
    set trial = $trial_straight
    if $kind = 2
      set trial = $trial_crossed
    end
    alterparam delta = $trial
    reset
    echo "step $step: stage delay 125 ps plus $trial ps"
    tran 10p $stop_time 90n 10p
    meas tran up_straight find v(up) at=103.5n
    meas tran up_crossed find v(up) at=167.5n
    let half_supply = v(vdd)[0] / 2
    let runs_now = $runs + 1
    set runs = "$&runs_now"
    if $kind lt 2
      if up_straight gt half_supply
        set high_straight = $trial
      else
        set low_straight = $trial
      end
    end
    if $kind ne 1
      if up_crossed gt half_supply
        set low_crossed = $trial
      else
        set high_crossed = $trial
      end
    end
    destroy all
  end
end

* Residual in degrees of stage phase
let straight_ps = ($low_straight + $high_straight) / 2
let crossed_ps = ($low_crossed + $high_crossed) / 2
let null_ps = (straight_ps + crossed_ps) / 2
let residual_deg = abs(null_ps) * 0.36
let offset_band_ps = abs(straight_ps - crossed_ps) / 2

* A search that never left an end of its span found no crossing, as with a detector stuck at one decision.
let bracketed = ($low_straight gt -4) & ($high_straight lt 4) & ($low_crossed gt -4) & ($high_crossed lt 4)
if bracketed = 0
  echo "no crossing within 4 ps of 125 ps on one side of the pair, so the residual is set to 180 degrees"
  let residual_deg = 180
end
echo "crossing_straight_ps = $&straight_ps"
echo "crossing_crossed_ps = $&crossed_ps"
echo "null_ps = $&null_ps"
echo "offset_band_ps = $&offset_band_ps"
echo "runs = $runs"
echo "residual_deg = $&residual_deg"
.endc
.end

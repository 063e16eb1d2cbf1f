R6 phase change bench
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/phase_select.spice
.include $ROOT/circuits/clock/clock_trim.spice
.include $ROOT/circuits/rx/rx_deserializer.spice

.param dll_code=139

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* Delay-line taps 125 ps apart, with starved-stage edges and the byte load
vt0 src0 0 pulse(0 {vdd} 1n 100p 100p 400p 1n)
vt225 src225 0 pulse({vdd} 0 1.125n 100p 100p 400p 1n)
vt90 src90 0 pulse(0 {vdd} 1.25n 100p 100p 400p 1n)
vt315 src315 0 pulse({vdd} 0 1.375n 100p 100p 400p 1n)
rt0 src0 ckd0 200
rt225 src225 ckd225 200
rt90 src90 ckd90 200
rt315 src315 ckd315 200
ct0 ckd0 0 46f
ct225 ckd225 0 46f
ct90 ckd90 0 46f
ct315 ckd315 0 46f

* DLL bias at a fixed code
vcode0 code0 0 {vdd*(dll_code-2*floor(dll_code/2))}
vcode1 code1 0 {vdd*(floor(dll_code/2)-2*floor(dll_code/4))}
vcode2 code2 0 {vdd*(floor(dll_code/4)-2*floor(dll_code/8))}
vcode3 code3 0 {vdd*(floor(dll_code/8)-2*floor(dll_code/16))}
vcode4 code4 0 {vdd*(floor(dll_code/16)-2*floor(dll_code/32))}
vcode5 code5 0 {vdd*(floor(dll_code/32)-2*floor(dll_code/64))}
vcode6 code6 0 {vdd*(floor(dll_code/64)-2*floor(dll_code/128))}
vcode7 code7 0 {vdd*(floor(dll_code/128)-2*floor(dll_code/256))}
vcode8 code8 0 {vdd*(floor(dll_code/256)-2*floor(dll_code/512))}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd vss dll_bias_dac

* Training sequence
* Each change gates the clocks, holds the deserialiser in reset, changes sel, then enables and releases.
* The last change at 157.37 ns is made with the clocks running.
vsel0 sel0 0 pwl(
+ 0.00n 0 13.00n 0 13.04n {vdd} 25.00n {vdd} 25.04n 0 37.00n 0 37.04n {vdd} 49.00n {vdd}
+ 49.04n 0 61.00n 0 61.04n {vdd} 73.00n {vdd} 73.04n 0 85.00n 0 85.04n {vdd} 97.00n {vdd}
+ 97.04n 0 109.00n 0 109.04n 0 121.00n 0 121.04n {vdd} 133.00n {vdd} 133.04n 0 145.00n 0
+ 145.04n {vdd} 157.37n {vdd} 157.41n {vdd})
vsel1 sel1 0 pwl(
+ 0.00n 0 13.00n 0 13.04n 0 25.00n 0 25.04n {vdd} 37.00n {vdd} 37.04n {vdd} 49.00n {vdd}
+ 49.04n 0 61.00n 0 61.04n 0 73.00n 0 73.04n {vdd} 85.00n {vdd} 85.04n {vdd} 97.00n {vdd}
+ 97.04n 0 109.00n 0 109.04n 0 121.00n 0 121.04n 0 133.00n 0 133.04n {vdd} 145.00n {vdd}
+ 145.04n {vdd} 157.37n {vdd} 157.41n {vdd})
vsel2 sel2 0 pwl(
+ 0.00n 0 13.00n 0 13.04n 0 25.00n 0 25.04n 0 37.00n 0 37.04n 0 49.00n 0 49.04n {vdd}
+ 61.00n {vdd} 61.04n {vdd} 73.00n {vdd} 73.04n {vdd} 85.00n {vdd} 85.04n {vdd}
+ 97.00n {vdd} 97.04n 0 109.00n 0 109.04n {vdd} 121.00n {vdd} 121.04n 0 133.00n 0
+ 133.04n {vdd} 145.00n {vdd} 145.04n 0 157.37n 0 157.41n {vdd})
ven ck_en 0 pwl(
+ 0.00n {vdd} 10.00n {vdd} 10.04n 0 15.00n 0 15.04n {vdd} 22.00n {vdd} 22.04n 0 27.00n 0
+ 27.04n {vdd} 34.00n {vdd} 34.04n 0 39.00n 0 39.04n {vdd} 46.00n {vdd} 46.04n 0 51.00n 0
+ 51.04n {vdd} 58.00n {vdd} 58.04n 0 63.00n 0 63.04n {vdd} 70.00n {vdd} 70.04n 0 75.00n 0
+ 75.04n {vdd} 82.00n {vdd} 82.04n 0 87.00n 0 87.04n {vdd} 94.00n {vdd} 94.04n 0 99.00n 0
+ 99.04n {vdd} 106.00n {vdd} 106.04n 0 111.00n 0 111.04n {vdd} 118.00n {vdd} 118.04n 0
+ 123.00n 0 123.04n {vdd} 130.00n {vdd} 130.04n 0 135.00n 0 135.04n {vdd} 142.00n {vdd}
+ 142.04n 0 147.00n 0 147.04n {vdd})
vrst rst_n 0 pwl(
+ 0.00n 0 4.00n 0 4.04n {vdd} 11.00n {vdd} 11.04n 0 17.00n 0 17.04n {vdd} 23.00n {vdd}
+ 23.04n 0 29.00n 0 29.04n {vdd} 35.00n {vdd} 35.04n 0 41.00n 0 41.04n {vdd} 47.00n {vdd}
+ 47.04n 0 53.00n 0 53.04n {vdd} 59.00n {vdd} 59.04n 0 65.00n 0 65.04n {vdd} 71.00n {vdd}
+ 71.04n 0 77.00n 0 77.04n {vdd} 83.00n {vdd} 83.04n 0 89.00n 0 89.04n {vdd} 95.00n {vdd}
+ 95.04n 0 101.00n 0 101.04n {vdd} 107.00n {vdd} 107.04n 0 113.00n 0 113.04n {vdd}
+ 119.00n {vdd} 119.04n 0 125.00n 0 125.04n {vdd} 131.00n {vdd} 131.04n 0 137.00n 0
+ 137.04n {vdd} 143.00n {vdd} 143.04n 0 149.00n 0 149.04n {vdd})

* Trim code 8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

xselect ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd vss phase_select
xtrim ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd vss clock_trim
xdeserializer d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer
vd_even d_even 0 0
vd_odd d_odd 0 {vdd}

* Slicer clock inputs and gearbox load
cslicer_ck ck 0 20f
cslicer_ckb ckb 0 20f
cgearbox ck250_rx 0 3f

.tran 5p 165.37n

.control
run
echo "r6: measuring pulse widths"
linearize v(ck) v(ckb) v(ck250_rx) v(half)
let level = v(half)[0]

* Shortest high or low pulse of each clock
foreach signal ck ckb ck250_rx
  let wave = v($signal)
  let above = wave gt level
  let count = length(time)
  let gated_shortest = 1
  let ungated_shortest = 1
  let state = above[0]
  let last = -1
  let i = 1
  while i < count
    if above[i] ne state
      if last gt 0
        let width = time[i] - last
        if last lt 156.37e-9
          if width lt gated_shortest
            let gated_shortest = width
          end
        else
          if width lt ungated_shortest
            let ungated_shortest = width
          end
        end
      end
      let last = time[i]
      let state = above[i]
    end
    let i = i + 1
  end
  echo "r6: $signal shortest pulse gated $&gated_shortest ungated $&ungated_shortest"
  let shortest_$signal = gated_shortest
  let ungated_$signal = ungated_shortest
end
print shortest_ck shortest_ckb shortest_ck250_rx ungated_ck ungated_ckb ungated_ck250_rx
.endc
.end

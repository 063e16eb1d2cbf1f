* tx_serializer reset release bench
.include $ROOT/circuits/tx/tx_serializer.spice
.include $ROOT/benches/sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice


* supplies
vdd vdd 0 {vdd}

* clocks of the word registers
xck250 ck250 vdd 0 clock_source period=4n delay=0 edge=50p

* word registers, kit flip-flops on ck250
vw0 next0 0 pwl(0 0 26n 0 26.050n {vdd} 30n {vdd} 30.050n 0 42n 0 42.050n {vdd} 50n {vdd} 50.050n 0)
vw1 next1 0 pwl(0 0 26n 0 26.050n {vdd} 34n {vdd} 34.050n 0)
vw2 next2 0 pwl(0 0 26n 0 26.050n {vdd} 34n {vdd} 34.050n 0 38n 0 38.050n {vdd} 50n {vdd} 50.050n 0)
vw3 next3 0 pwl(0 0 30n 0 30.050n {vdd} 34n {vdd} 34.050n 0)
vw4 next4 0 pwl(0 0 26n 0 26.050n {vdd} 38n {vdd} 38.050n 0 42n 0 42.050n {vdd} 50n {vdd} 50.050n 0)
vw5 next5 0 pwl(0 0 30n 0 30.050n {vdd} 42n {vdd} 42.050n 0)
vw6 next6 0 pwl(0 0 26n 0 26.050n {vdd} 30n {vdd} 30.050n 0 34n 0 34.050n {vdd} 38n {vdd} 38.050n 0 42n 0 42.050n {vdd} 50n {vdd} 50.050n 0)
vw7 next7 0 pwl(0 0 30n 0 30.050n {vdd} 34n {vdd} 34.050n 0)
xwords ck250 next0 next1 next2 next3 next4 next5 next6 next7 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 word_source

* eight copies, release times half a nanosecond apart
* Reset is held for 15 ns first, so the ck250 flip-flops and the output hold have settled before any release.
vrst0 rst_source0 0 pwl(0 0 15.800n 0 15.850n {vdd})
rrst0 rst_source0 rst_n0 50
xck1g_0 ck1g_0 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_0 ck250_0 vdd 0 clock_source period=4n delay=0 edge=50p
xser0 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_0 ck250_0 rst_n0 dout0 vdd 0 tx_serializer
cload0 dout0 0 6f $ predriver input buffer, 3.8 um of gate
vrst1 rst_source1 0 pwl(0 0 16.300n 0 16.350n {vdd})
rrst1 rst_source1 rst_n1 50
xck1g_1 ck1g_1 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_1 ck250_1 vdd 0 clock_source period=4n delay=0 edge=50p
xser1 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_1 ck250_1 rst_n1 dout1 vdd 0 tx_serializer
cload1 dout1 0 6f $ predriver input buffer, 3.8 um of gate
vrst2 rst_source2 0 pwl(0 0 16.800n 0 16.850n {vdd})
rrst2 rst_source2 rst_n2 50
xck1g_2 ck1g_2 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_2 ck250_2 vdd 0 clock_source period=4n delay=0 edge=50p
xser2 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_2 ck250_2 rst_n2 dout2 vdd 0 tx_serializer
cload2 dout2 0 6f $ predriver input buffer, 3.8 um of gate
vrst3 rst_source3 0 pwl(0 0 17.300n 0 17.350n {vdd})
rrst3 rst_source3 rst_n3 50
xck1g_3 ck1g_3 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_3 ck250_3 vdd 0 clock_source period=4n delay=0 edge=50p
xser3 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_3 ck250_3 rst_n3 dout3 vdd 0 tx_serializer
cload3 dout3 0 6f $ predriver input buffer, 3.8 um of gate
vrst4 rst_source4 0 pwl(0 0 17.800n 0 17.850n {vdd})
rrst4 rst_source4 rst_n4 50
xck1g_4 ck1g_4 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_4 ck250_4 vdd 0 clock_source period=4n delay=0 edge=50p
xser4 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_4 ck250_4 rst_n4 dout4 vdd 0 tx_serializer
cload4 dout4 0 6f $ predriver input buffer, 3.8 um of gate
vrst5 rst_source5 0 pwl(0 0 18.300n 0 18.350n {vdd})
rrst5 rst_source5 rst_n5 50
xck1g_5 ck1g_5 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_5 ck250_5 vdd 0 clock_source period=4n delay=0 edge=50p
xser5 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_5 ck250_5 rst_n5 dout5 vdd 0 tx_serializer
cload5 dout5 0 6f $ predriver input buffer, 3.8 um of gate
vrst6 rst_source6 0 pwl(0 0 18.800n 0 18.850n {vdd})
rrst6 rst_source6 rst_n6 50
xck1g_6 ck1g_6 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_6 ck250_6 vdd 0 clock_source period=4n delay=0 edge=50p
xser6 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_6 ck250_6 rst_n6 dout6 vdd 0 tx_serializer
cload6 dout6 0 6f $ predriver input buffer, 3.8 um of gate
vrst7 rst_source7 0 pwl(0 0 19.300n 0 19.350n {vdd})
rrst7 rst_source7 rst_n7 50
xck1g_7 ck1g_7 vdd 0 clock_source period=1n delay=0 edge=50p
xck250_7 ck250_7 vdd 0 clock_source period=4n delay=0 edge=50p
xser7 d0 d1 d2 d3 d4 d5 d6 d7 ck1g_7 ck250_7 rst_n7 dout7 vdd 0 tx_serializer
cload7 dout7 0 6f $ predriver input buffer, 3.8 um of gate

.control

* run
tran 10p 56n
let supply = v(vdd)
let half = supply[0]/2
compose expect values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0

meas tran t_word when v(ck250_0)=$&half rise=1 td=27.9n
let right_order = 0
let latency_min = 1e3
let latency_max = 0

* check every release time at the same word
foreach j 0 1 2 3 4 5 6 7
  meas tran first_$j when v(dout$j)=$&half rise=1 td=29n
  let first = first_$j
  let latency = (first-t_word)*1e9
  let k = 0
  let errors = 0
  while k < 48
    let sample_time = first + 0.25n + k*0.5n
    let index = length(time) - floor(mean(time ge sample_time)*length(time) + 0.5)
    let bit = v(dout$j)[index] gt half
    let errors = errors + (bit ne expect[k])
    let k = k + 1
  end
  let right_order = right_order + (errors eq 0)
  let latency_min = min(latency_min, latency)
  let latency_max = max(latency_max, latency)
  echo "point_$j = $&errors errors, latency $&latency ns"
end
echo "release_points = 8"

* idle level from power-up to the first word after release
* The first captured word is all zeros, so its bit 0 is the first falling edge, one pipeline latency after its capture.
meas tran t_capture when v(xser0.c250)=$&half rise=1 td=28n
meas tran t_prbs when v(dout0)=$&half rise=1 td=29n
let latency_first = t_prbs - t_capture
let idle_high_points = 0
let latency_error_max = 0
let idle_min = supply[0]
let release_0 = 15.8n
meas tran first_capture_0 when v(xser0.c250)=$&half rise=1 from=$&release_0
let release_1 = 16.3n
meas tran first_capture_1 when v(xser1.c250)=$&half rise=1 from=$&release_1
let release_2 = 16.8n
meas tran first_capture_2 when v(xser2.c250)=$&half rise=1 from=$&release_2
let release_3 = 17.3n
meas tran first_capture_3 when v(xser3.c250)=$&half rise=1 from=$&release_3
let release_4 = 17.8n
meas tran first_capture_4 when v(xser4.c250)=$&half rise=1 from=$&release_4
let release_5 = 18.3n
meas tran first_capture_5 when v(xser5.c250)=$&half rise=1 from=$&release_5
let release_6 = 18.8n
meas tran first_capture_6 when v(xser6.c250)=$&half rise=1 from=$&release_6
let release_7 = 19.3n
meas tran first_capture_7 when v(xser7.c250)=$&half rise=1 from=$&release_7
foreach j 0 1 2 3 4 5 6 7
  let release = release_$j
  meas tran first_low_$j when v(dout$j)=$&half fall=1 td=13n
  meas tran level_$j min v(dout$j) from=13n to=$&release
  let idle_min = min(idle_min, level_$j)
  let latency_error = abs(first_low_$j - first_capture_$j - latency_first)*1e12
  let latency_error_max = max(latency_error_max, latency_error)
  let idle_high_points = idle_high_points + ((first_low_$j gt first_capture_$j) and (latency_error lt 250))
end
let idle_min_mv = idle_min*1e3
echo "idle_min_in_reset_mv = $&idle_min_mv"
echo "idle_high_until_first_word_points = $&idle_high_points"
echo "first_word_latency_error_ps = $&latency_error_max"
echo "right_order_points = $&right_order"
let latency_spread = (latency_max-latency_min)*1e3
echo "latency_spread_ps = $&latency_spread"

* duty distortion of the first copy
meas tran rise1 when v(dout0)=$&half rise=1 td=49n
meas tran rise2 when v(dout0)=$&half rise=2 td=49n
meas tran rise3 when v(dout0)=$&half rise=3 td=49n
meas tran rise4 when v(dout0)=$&half rise=4 td=49n
meas tran rise5 when v(dout0)=$&half rise=5 td=49n
meas tran fall1 when v(dout0)=$&half fall=1 td=49n
meas tran fall2 when v(dout0)=$&half fall=2 td=49n
meas tran fall3 when v(dout0)=$&half fall=3 td=49n
meas tran fall4 when v(dout0)=$&half fall=4 td=49n
meas tran fall5 when v(dout0)=$&half fall=5 td=49n
if fall1 > rise1
  let high_sum = fall1+fall2+fall3+fall4-rise1-rise2-rise3-rise4
else
  let high_sum = fall2+fall3+fall4+fall5-rise1-rise2-rise3-rise4
end
let high_ps = high_sum/4*1e12
let low_ps = (rise5-rise1)/4*1e12 - high_ps
let duty_distortion = abs(high_ps-low_ps)/2
meas tran clock_rise when v(ck1g_0)=$&half rise=2 td=49n
meas tran clock_fall when v(ck1g_0)=$&half fall=2 td=49n
let clock_high = clock_fall-clock_rise
if clock_high < 0
  let clock_high = clock_high+1n
end
let clock_distortion = abs(clock_high*1e12-500)
echo "ck1g_duty_distortion_ps = $&clock_distortion"
echo "dout_high_ps = $&high_ps"
echo "dout_low_ps = $&low_ps"
echo "duty_distortion_ps = $&duty_distortion"
quit
.endc
.end

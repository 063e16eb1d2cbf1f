* tx_serializer bench
.include $ROOT/circuits/tx/tx_serializer.spice
.include $ROOT/circuits/tx/tx_predriver.spice
.include $ROOT/benches/sources.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include $ROOT/circuits/tx/tx_pulldown.spice
.include $ROOT/circuits/tx/odt_pullup.spice

* supplies
vdd vdd 0 {vdd}
vser vdd_ser 0 {vdd}
vpre vdd_pre 0 {vdd}

* clocks, ck250 rising with every fourth ck1g edge
xck1g ck1g vdd 0 clock_source period=1n delay=0 edge=50p
xck250 ck250 vdd 0 clock_source period=4n delay=0 edge=50p

* reset release
vrst rst_source 0 pwl(0 0 4.3n 0 4.35n {vdd})
rrst rst_source rst_n 50

* word registers, kit flip-flops on ck250
vw0 next0 0 pwl(0 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0 30n 0 30.05n {vdd} 38n {vdd} 38.05n 0)
vw1 next1 0 pwl(0 0 14n 0 14.05n {vdd} 22n {vdd} 22.05n 0)
vw2 next2 0 pwl(0 0 14n 0 14.05n {vdd} 22n {vdd} 22.05n 0 26n 0 26.05n {vdd} 38n {vdd} 38.05n 0)
vw3 next3 0 pwl(0 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0)
vw4 next4 0 pwl(0 0 14n 0 14.05n {vdd} 26n {vdd} 26.05n 0 30n 0 30.05n {vdd} 38n {vdd} 38.05n 0)
vw5 next5 0 pwl(0 0 18n 0 18.05n {vdd} 30n {vdd} 30.05n 0)
vw6 next6 0 pwl(0 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0 22n 0 22.05n {vdd} 26n {vdd} 26.05n 0 30n 0 30.05n {vdd} 38n {vdd} 38.05n 0)
vw7 next7 0 pwl(0 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0)
xwords ck250 next0 next1 next2 next3 next4 next5 next6 next7 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 word_source

* serialiser
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck250 rst_n dout vdd_ser 0 tx_serializer

* predriver load, mid code
xpre dout vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd
+ vdd vdd vdd vdd vdd 0 0 0 0 0
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6
+ pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6
+ pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6
+ pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6
+ pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6
+ pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd_pre 0 tx_predriver
xpre_pd pad
+ pdg0_0 pdg0_1 pdg0_2 pdg0_3 pdg0_4 pdg0_5 pdg0_6 pdg1_0 pdg1_1 pdg1_2 pdg1_3 pdg1_4 pdg1_5 pdg1_6
+ pdg2_0 pdg2_1 pdg2_2 pdg2_3 pdg2_4 pdg2_5 pdg2_6 pdg3_0 pdg3_1 pdg3_2 pdg3_3 pdg3_4 pdg3_5 pdg3_6
+ pdg4_0 pdg4_1 pdg4_2 pdg4_3 pdg4_4 pdg4_5 pdg4_6 vdd 0 tx_pulldown
xpre_pu pad
+ pug0_0 pug0_1 pug0_2 pug0_3 pug0_4 pug0_5 pug0_6 pug1_0 pug1_1 pug1_2 pug1_3 pug1_4 pug1_5 pug1_6
+ pug2_0 pug2_1 pug2_2 pug2_3 pug2_4 pug2_5 pug2_6 pug3_0 pug3_1 pug3_2 pug3_3 pug3_4 pug3_5 pug3_6
+ pug4_0 pug4_1 pug4_2 pug4_3 pug4_4 pug4_5 pug4_6 vdd 0 odt_pullup
rpre_term pad vdd 48
cpre_pad pad 0 200f

.control

* run
tran 10p 44n
let supply = v(vdd)
let half = supply[0]/2
compose expect values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0

* latency from the ck250 source edge to the first bit
meas tran t_word when v(ck250)=$&half rise=1 td=15.9n
meas tran t_first when v(dout)=$&half rise=1 td=17n
let latency = (t_first-t_word)*1e9
echo "latency_ns = $&latency"

* setup window, capture edge against the latest kit clock-to-Q
meas tran t_capture when v(xser.c250)=$&half rise=1 td=16n
meas tran t_d0 when v(d0)=$&half rise=1 td=16n
let setup_window = (t_capture-t_word-0.7n)*1e9
let setup_window_here = (t_capture-t_d0)*1e9
let hold_window = (t_word+4n+0.3n-t_capture)*1e9
echo "setup_window_ns = $&setup_window"
echo "setup_window_this_corner_ns = $&setup_window_here"
echo "hold_window_ns = $&hold_window"

* bit order and value
let k = 0
let errors = 0
while k < 48
  let sample_time = t_first + 0.25n + k*0.5n
  let index = length(time) - floor(mean(time ge sample_time)*length(time) + 0.5)
  let bit = v(dout)[index] gt half
  let errors = errors + (bit ne expect[k])
  let k = k + 1
end
echo "bits_checked = 48"
echo "bit_errors = $&errors"

* spread of every edge class on the PRBS words
* Offsets are taken from the first rising edge, so a class that one clock phase launches shows up as a shifted mean.
let k = 1
let offset_max = -1
let offset_min = 1
let class_sum = vector(4)*0
let class_count = vector(4)*0
while k < 48
  if expect[k] ne expect[k-1]
    let boundary = t_first + k*0.5n
    let window = boundary - 0.2n
    meas tran t_edge when v(dout)=$&half cross=1 from=$&window
    let offset = t_edge - boundary
    let offset_max = max(offset_max, offset)
    let offset_min = min(offset_min, offset)
    let class = 2*expect[k] + k - 2*floor(k/2)
    let class_sum[class] = class_sum[class] + offset
    let class_count[class] = class_count[class] + 1
  end
  let k = k + 1
end
let edge_spread = (offset_max - offset_min)*1e12
let class_mean = class_sum/class_count*1e12
let fall_even = class_mean[0]
let fall_odd = class_mean[1]
let rise_even = class_mean[2]
let rise_odd = class_mean[3]
let class_spread = vecmax(class_mean) - vecmin(class_mean)
echo "edge_offset_fall_even_ps = $&fall_even"
echo "edge_offset_fall_odd_ps = $&fall_odd"
echo "edge_offset_rise_even_ps = $&rise_even"
echo "edge_offset_rise_odd_ps = $&rise_odd"
echo "edge_class_spread_ps = $&class_spread"
echo "edge_spread_ps = $&edge_spread"

* duty distortion on the alternating words
meas tran rise1 when v(dout)=$&half rise=1 td=37n
meas tran rise2 when v(dout)=$&half rise=2 td=37n
meas tran rise3 when v(dout)=$&half rise=3 td=37n
meas tran rise4 when v(dout)=$&half rise=4 td=37n
meas tran rise5 when v(dout)=$&half rise=5 td=37n
meas tran fall1 when v(dout)=$&half fall=1 td=37n
meas tran fall2 when v(dout)=$&half fall=2 td=37n
meas tran fall3 when v(dout)=$&half fall=3 td=37n
meas tran fall4 when v(dout)=$&half fall=4 td=37n
meas tran fall5 when v(dout)=$&half fall=5 td=37n
if fall1 > rise1
  let high_sum = fall1+fall2+fall3+fall4-rise1-rise2-rise3-rise4
else
  let high_sum = fall2+fall3+fall4+fall5-rise1-rise2-rise3-rise4
end
let high_ps = high_sum/4*1e12
let low_ps = (rise5-rise1)/4*1e12 - high_ps
let duty_distortion = abs(high_ps-low_ps)/2
meas tran clock_rise when v(ck1g)=$&half rise=2 td=37n
meas tran clock_fall when v(ck1g)=$&half fall=2 td=37n
let clock_high = clock_fall-clock_rise
if clock_high < 0
  let clock_high = clock_high+1n
end
let clock_distortion = abs(clock_high*1e12-500)
echo "ck1g_duty_distortion_ps = $&clock_distortion"
echo "dout_high_ps = $&high_ps"
echo "dout_low_ps = $&low_ps"
echo "duty_distortion_ps = $&duty_distortion"

* energy over the four PRBS words
meas tran charge_serializer integ i(vser) from=16n to=32n
meas tran charge_predriver integ i(vpre) from=16n to=32n
let serializer_energy = -charge_serializer*supply[0]/32*1e12
let predriver_energy = -charge_predriver*supply[0]/32*1e12
echo "serializer_energy_pj = $&serializer_energy"
echo "predriver_energy_pj = $&predriver_energy"
quit
.endc
.end

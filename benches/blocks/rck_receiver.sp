Read-clock receiver block bench
.include $ROOT/circuits/clock/rck_receiver.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/dll_delay_line.spice
.include $ROOT/circuits/pad/pad_esd.spice
.include $ROOT/benches/dram_model.spice
.include $ROOT/build/channel/channel.spice

* Supplies, split to read the receiver alone
vrx vdd_rx 0 {vdd}
vrest vdd_rest 0 {vdd}
vhalf half 0 {vdd/2}
vref vref_ck 0 {7 * vdd / 12}
ven en 0 {vdd}

* DRAM read-clock driver through the channel
* Hold the driver at mid-level until the clock starts, so the AC-coupled slice starts near its running bias.
vclock dram_clock 0 pulse(0 {vdd} 1.2n 80p 80p 420p 1n)
vstart dram_source dram_clock pwl(0 {vdd/2} 1.2n {vdd/2} 1.201n 0)
xdram dram_pad dram_source dram_model
xchannel dram_pad rck_pad channel

* Read-clock pad, one 240 ohm leg to vdd
xpad rck_pad rck vdd_rest 0 pad_esd
xterm vdd_rest rck sky130_fd_pr__res_generic_po w=2 l=9.68 $ 240 ohm at typical

* Duty code k held from 10 + 10k ns to 20 + 10k ns
vduty0 duty0 0 pulse(0 {vdd} 20n 40p 40p 9.96n 20n)
vduty1 duty1 0 pulse(0 {vdd} 30n 40p 40p 19.96n 40n)
vduty2 duty2 0 pulse(0 {vdd} 50n 40p 40p 39.96n 80n)
vduty3 duty3 0 pulse(0 {vdd} 90n 40p 40p 79.96n 160n)
vduty4 duty4 0 pulse(0 {vdd} 170n 40p 40p 159.96n 320n)
vduty5 duty5 0 pulse(0 {vdd} 330n 40p 40p 319.96n 640n)

xrx rck vref_ck en duty0 duty1 duty2 duty3 duty4 duty5 ck_in vdd_rx 0 rck_receiver

* Delay line as load, mid code and no balance trim
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 {vdd}
vbalance0 balance0 0 0
vbalance1 balance1 0 0
vbalance2 balance2 0 0
vbalance3 balance3 0 0
vbalance4 balance4 0 {vdd}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd_rest 0 dll_bias_dac
xline ck_in vbn vbp balance0 balance1 balance2 balance3 balance4 ckd0 ckd225 ckd90 ckd315 ckd180 vdd_rest 0 dll_delay_line

* Tap loads, nine phase_select inputs and 150 um of route
cload0 ckd0 0 57f
cload225 ckd225 0 57f
cload90 ckd90 0 57f
cload315 ckd315 0 57f
cload180 ckd180 0 57f

.options minbreak=1p
.tran 2p 650n

.control
op
let tail_ua = 1e6 * @m.xrx.xmtail.msky130_fd_pr__nfet_01v8[id]
echo "tail_current_ua = $&tail_ua"
destroy all

* Sweep the duty code
* Measure each code in the last two periods of its window, because a code change kicks the duty by up to 5 ps and settles with a time constant of about 2 ns.
echo "rck_receiver: stepping duty codes 0 to 63"
run
let duty = vector(64)
let k = 0
while k < 64
  let start = 17.6e-9 + 10e-9 * k
  meas tran rise1 when v(ck_in)=v(half) rise=1 from=$&start
  meas tran fall1 when v(ck_in)=v(half) fall=1 from=$&rise1
  meas tran rise2 when v(ck_in)=v(half) rise=1 from=$&fall1
  meas tran fall2 when v(ck_in)=v(half) fall=1 from=$&rise2
  meas tran rise3 when v(ck_in)=v(half) rise=1 from=$&fall2
  let duty[k] = ((fall1 - rise1) - (rise2 - fall1) + (fall2 - rise2) - (rise3 - fall2)) / 4
  let shown = 1e12 * duty[k]
  echo "rck_receiver: code $&k duty error $&shown ps"
  let k = k + 1
end

* Figures of the sweep
let steps = duty[1,63] - duty[0,62]
let duty_error_ps = 1e12 * duty[32]
let trim_down_ps = 1e12 * (duty[32] - duty[0])
let trim_up_ps = 1e12 * (duty[63] - duty[32])
let trim_step_min_ps = 1e12 * vecmin(steps)
let trim_step_max_ps = 1e12 * vecmax(steps)
meas tran irx avg i(vrx) from=334n to=338n
let receiver_current_ua = -1e6 * irx
print duty_error_ps trim_down_ps trim_up_ps trim_step_min_ps trim_step_max_ps receiver_current_ua
destroy all

* Disabled
echo "rck_receiver: running with en low"
alter ven dc = 0
tran 10p 20n
meas tran parked_max max v(ck_in) from=4n to=20n
meas tran irx_off avg i(vrx) from=10n to=20n
let disabled_current_ua = -1e6 * irx_off
print parked_max disabled_current_ua
.endc
.end

StrongARM slicer bench
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice
.include $ROOT/circuits/rx/dfe_select.spice

.param overdrive=10m

* supplies
vsupply vdd 0 {vdd}
vstrongarm vdd_sa 0 {vdd}

* threshold taps of the three common modes
vtap_mid tap_mid 0 1.35
vtap_low tap_low 0 0.8
vtap_high tap_high 0 1.6

* clock through 50 ohm, 40 ps edges
vclk_mid clk_src_mid 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rclk_mid clk_src_mid clk_mid 50
vclk_low clk_src_low 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rclk_low clk_src_low clk_low 50
vclk_high clk_src_high 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rclk_high clk_src_high clk_high 50

* data with 10 mV overdrive, alternating every cycle, through the pad impedance
vdata_mid data_src_mid 0 pulse({1.35-overdrive} {1.35+overdrive} 0.7n 50p 50p 950p 2n)
rdata_mid data_src_mid inp_mid 25
vdata_low data_src_low 0 pulse({0.8-overdrive} {0.8+overdrive} 0.7n 50p 50p 950p 2n)
rdata_low data_src_low inp_low 25
vdata_high data_src_high 0 pulse({1.6-overdrive} {1.6+overdrive} 0.7n 50p 50p 950p 2n)
rdata_high data_src_high inp_high 25

* ladder output: string and switches, decoupling capacitor, series resistor
rladder_mid tap_mid hold_mid 60k
xdecap_mid hold_mid 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xseries_mid hold_mid inn_mid sky130_fd_pr__res_generic_po w=1 l=1
rladder_low tap_low hold_low 60k
xdecap_low hold_low 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xseries_low hold_low inn_low sky130_fd_pr__res_generic_po w=1 l=1
rladder_high tap_high hold_high 60k
xdecap_high hold_high 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xseries_high hold_high inn_high sky130_fd_pr__res_generic_po w=1 l=1

* twin slicers on the same data node with the other threshold, as in the lane
vtwin_mid twin_tap_mid 0 1.25
rtwin_mid twin_tap_mid twin_hold_mid 60k
xtwin_decap_mid twin_hold_mid 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xtwin_series_mid twin_hold_mid twin_ref_mid sky130_fd_pr__res_generic_po w=1 l=1
xtwin_mid inp_mid twin_ref_mid clk_mid twin_p_mid twin_n_mid vdd 0 strongarm
xtwin_latch_mid twin_n_mid twin_p_mid twin_q_mid twin_qb_mid vdd 0 sr_latch
vtwin_low twin_tap_low 0 0.7
rtwin_low twin_tap_low twin_hold_low 60k
xtwin_decap_low twin_hold_low 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xtwin_series_low twin_hold_low twin_ref_low sky130_fd_pr__res_generic_po w=1 l=1
xtwin_low inp_low twin_ref_low clk_low twin_p_low twin_n_low vdd 0 strongarm
xtwin_latch_low twin_n_low twin_p_low twin_q_low twin_qb_low vdd 0 sr_latch
vtwin_high twin_tap_high 0 1.5
rtwin_high twin_tap_high twin_hold_high 60k
xtwin_decap_high twin_hold_high 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xtwin_series_high twin_hold_high twin_ref_high sky130_fd_pr__res_generic_po w=1 l=1
xtwin_high inp_high twin_ref_high clk_high twin_p_high twin_n_high vdd 0 strongarm
xtwin_latch_high twin_n_high twin_p_high twin_q_high twin_qb_high vdd 0 sr_latch

* slicers with their latches and the select mux as load
xslicer_mid inp_mid inn_mid clk_mid outp_mid outn_mid vdd_sa 0 strongarm
xlatch_mid outn_mid outp_mid q_mid qb_mid vdd 0 sr_latch
xload_mid q_mid q_mid 0 0 d_even_mid d_odd_mid vdd 0 dfe_select
xslicer_low inp_low inn_low clk_low outp_low outn_low vdd 0 strongarm
xlatch_low outn_low outp_low q_low qb_low vdd 0 sr_latch
xload_low q_low q_low 0 0 d_even_low d_odd_low vdd 0 dfe_select
xslicer_high inp_high inn_high clk_high outp_high outn_high vdd 0 strongarm
xlatch_high outn_high outp_high q_high qb_high vdd 0 sr_latch
xload_high q_high q_high 0 0 d_even_high d_odd_high vdd 0 dfe_select

.control
tran 1p 5.2n 0 1p
let supply = v(vdd)[0]
let half = supply / 2
echo "strongarm: resolve and clock-to-q at 10 mV overdrive"

* find edges by the first sample past the threshold, which never fails
foreach cm mid low high
  let clk_rise_3 = vecmin(time + ((v(clk_$cm) lt half) | (time lt 2.9n)))
  let clk_rise_4 = vecmin(time + ((v(clk_$cm) lt half) | (time lt 3.9n)))
  let outn_fall = vecmin(time + ((v(outn_$cm) gt half) | (time lt 2.9n)))
  let outp_fall = vecmin(time + ((v(outp_$cm) gt half) | (time lt 3.9n)))
  let q_rise = vecmin(time + ((v(q_$cm) lt half) | (time lt 2.9n)))
  let q_fall = vecmin(time + ((v(q_$cm) gt half) | (time lt 3.9n)))
  let resolve = max(outn_fall - clk_rise_3, outp_fall - clk_rise_4)
  let clk_to_q = max(q_rise - clk_rise_3, q_fall - clk_rise_4)
  let loser_p = vecmin(v(outp_$cm) + 9 * ((time lt 3n) | (time gt 3.5n)))
  let loser_n = vecmin(v(outn_$cm) + 9 * ((time lt 4n) | (time gt 4.5n)))
  let loser_min = min(loser_p, loser_n)
  echo "resolve_$cm = $&resolve"
  echo "clk_to_q_$cm = $&clk_to_q"
  echo "loser_min_$cm = $&loser_min"
end
* precharge level just before the third clock edge
let precharge_min = vecmin(v(outp_mid) + 9 * ((time lt 2.95n) | (time gt 2.99n)))
let precharge_min = min(precharge_min, vecmin(v(outn_mid) + 9 * ((time lt 2.95n) | (time gt 2.99n))))
echo "precharge_min = $&precharge_min"

* energy of one decision at 1.35 V
echo "strongarm: energy and kick-back at 1.35 V"
let supply_power = -i(vstrongarm) * supply
let clock_power = -i(vclk_mid) * v(clk_src_mid)
meas tran supply_energy integ supply_power from=3n to=5n
meas tran clock_energy integ clock_power from=3n to=5n
let energy_decision = supply_energy / 2
* The 1.35 V clock source drives the slicer and its twin over two cycles.
let energy_clock = clock_energy / 4
echo "energy_decision = $&energy_decision"
echo "energy_clock_pin = $&energy_clock"

* kick-back on the threshold pin and on the decoupling capacitor
let kick = v(inn_mid) - 1.35
let kick_hold = v(hold_mid) - 1.35
let late = time gt 3n
let kick_peak = vecmax(abs(kick) * late)
let kick_peak_decap = vecmax(abs(kick_hold) * late)
echo "kick_peak = $&kick_peak"
echo "kick_peak_decap = $&kick_peak_decap"

* A lone slicer holds its kick charge until precharge, so the threshold sags through evaluation.
let kick_held = vecmax(abs(kick) * (time ge 3.49n) * (time le 3.495n))
let kick_after_precharge = vecmax(abs(kick) * (time ge 3.99n) * (time le 3.995n))
echo "kick_held_in_evaluation = $&kick_held"
echo "kick_after_precharge = $&kick_after_precharge"

* kick-back on the data input through the pad impedance
let data_kick = v(data_src_mid) - v(inp_mid)
let data_kick_peak = vecmax(abs(data_kick) * (time gt 3n) * (time lt 3.2n))
echo "data_kick_peak = $&data_kick_peak"
.endc
.end

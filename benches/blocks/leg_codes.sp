* Driver and ODT leg codes
.include $ROOT/circuits/tx/tx_pulldown.spice
.include $ROOT/circuits/tx/odt_pullup.spice
.include $ROOT/circuits/tx/rck_term_enable.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Codes under test, passed in as pd_code and pu_code
vpdcode pdcode 0 {pd_code}
vpucode pucode 0 {pu_code}

* Pull-down sweep, leg 0 alone
xsweepd sweepd vdd sd1 sd2 sd3 sd4 sd5 sd6
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vdd vss tx_pulldown
vsweepd sweepd 0 {vdd/2}
vsd1 sd1 0 0
vsd2 sd2 0 0
vsd3 sd3 0 0
vsd4 sd4 0 0
vsd5 sd5 0 0
vsd6 sd6 0 0

* Pull-up sweep, leg 0 alone
xsweepu sweepu vss su1 su2 su3 su4 su5 su6
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vss odt_pullup
vsweepu sweepu 0 {vdd/2}
vsu1 su1 0 {vdd}
vsu2 su2 0 {vdd}
vsu3 su3 0 {vdd}
vsu4 su4 0 {vdd}
vsu5 su5 0 {vdd}
vsu6 su6 0 {vdd}

* Pull-down and pull-up legs at the codes under test
.param pd_finger1={pd_code - 2*floor(pd_code/2)}
.param pd_finger2={floor(pd_code/2) - 2*floor(pd_code/4)}
.param pd_finger3={floor(pd_code/4) - 2*floor(pd_code/8)}
.param pd_finger4={floor(pd_code/8) - 2*floor(pd_code/16)}
.param pd_finger5={floor(pd_code/16) - 2*floor(pd_code/32)}
.param pd_finger6={floor(pd_code/32) - 2*floor(pd_code/64)}
.param pu_finger1={pu_code - 2*floor(pu_code/2)}
.param pu_finger2={floor(pu_code/2) - 2*floor(pu_code/4)}
.param pu_finger3={floor(pu_code/4) - 2*floor(pu_code/8)}
.param pu_finger4={floor(pu_code/8) - 2*floor(pu_code/16)}
.param pu_finger5={floor(pu_code/16) - 2*floor(pu_code/32)}
.param pu_finger6={floor(pu_code/32) - 2*floor(pu_code/64)}
vcd1 cd1 0 {vdd*pd_finger1}
vcd2 cd2 0 {vdd*pd_finger2}
vcd3 cd3 0 {vdd*pd_finger3}
vcd4 cd4 0 {vdd*pd_finger4}
vcd5 cd5 0 {vdd*pd_finger5}
vcd6 cd6 0 {vdd*pd_finger6}
vcu1 cu1 0 {vdd*(1-pu_finger1)}
vcu2 cu2 0 {vdd*(1-pu_finger2)}
vcu3 cu3 0 {vdd*(1-pu_finger3)}
vcu4 cu4 0 {vdd*(1-pu_finger4)}
vcu5 cu5 0 {vdd*(1-pu_finger5)}
vcu6 cu6 0 {vdd*(1-pu_finger6)}

* One leg on
xoned oned vdd cd1 cd2 cd3 cd4 cd5 cd6
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vdd vss tx_pulldown
voned oned 0 {vdd/2}
xoneu oneu vss cu1 cu2 cu3 cu4 cu5 cu6
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vss odt_pullup
voneu oneu 0 {vdd/2}

* All five legs on
xfived fived
+ vdd cd1 cd2 cd3 cd4 cd5 cd6  vdd cd1 cd2 cd3 cd4 cd5 cd6  vdd cd1 cd2 cd3 cd4 cd5 cd6
+ vdd cd1 cd2 cd3 cd4 cd5 cd6  vdd cd1 cd2 cd3 cd4 cd5 cd6
+ vdd vss tx_pulldown
vfived fived 0 {vdd/2}
xfiveu fiveu
+ vss cu1 cu2 cu3 cu4 cu5 cu6  vss cu1 cu2 cu3 cu4 cu5 cu6  vss cu1 cu2 cu3 cu4 cu5 cu6
+ vss cu1 cu2 cu3 cu4 cu5 cu6  vss cu1 cu2 cu3 cu4 cu5 cu6
+ vdd vss odt_pullup
vfiveu fiveu 0 {vdd/2}

* Read-clock termination, one leg through its enable cell
vrk1 rk1 0 {vdd*pu_finger1}
vrk2 rk2 0 {vdd*pu_finger2}
vrk3 rk3 0 {vdd*pu_finger3}
vrk4 rk4 0 {vdd*pu_finger4}
vrk5 rk5 0 {vdd*pu_finger5}
vrk6 rk6 0 {vdd*pu_finger6}
xrckon vdd rk1 rk2 rk3 rk4 rk5 rk6 rg0 rg1 rg2 rg3 rg4 rg5 rg6 vdd vss rck_term_enable
xrcklegon rckon rg0 rg1 rg2 rg3 rg4 rg5 rg6 vdd vss odt_pullup_leg
vrckon rckon 0 {vdd/2}
xrckoff vss rk1 rk2 rk3 rk4 rk5 rk6 rf0 rf1 rf2 rf3 rf4 rf5 rf6 vdd vss rck_term_enable
xrcklegoff rckoff rf0 rf1 rf2 rf3 rf4 rf5 rf6 vdd vss odt_pullup_leg
vrckoff rckoff 0 {vdd/2}

* All legs off, for leakage
xoffd offd
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vdd vss tx_pulldown
voffd offd 0 {vdd/2}
xoffu offu
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vss odt_pullup
voffu offu 0 {vdd/2}

* Gate charge, leg 0 fingers turned on one after another
xgated gated gd0 gd1 gd2 gd3 gd4 gd5 gd6
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vdd vss tx_pulldown
vgated gated 0 {vdd/2}
vgd0 gd0 0 pwl(0 0 1n 0 1.05n {vdd})
vgd1 gd1 0 pwl(0 0 2n 0 2.05n {vdd})
vgd2 gd2 0 pwl(0 0 3n 0 3.05n {vdd})
vgd3 gd3 0 pwl(0 0 4n 0 4.05n {vdd})
vgd4 gd4 0 pwl(0 0 5n 0 5.05n {vdd})
vgd5 gd5 0 pwl(0 0 6n 0 6.05n {vdd})
vgd6 gd6 0 pwl(0 0 7n 0 7.05n {vdd})
xgateu gateu gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vss odt_pullup
vgateu gateu 0 {vdd/2}
vgu0 gu0 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vgu1 gu1 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vgu2 gu2 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vgu3 gu3 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
vgu4 gu4 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vgu5 gu5 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vgu6 gu6 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)

.control
op
let s = v(vdd)
set supply = "$&s"
let pdc = v(pdcode)
let puc = v(pucode)
echo "pd_code_under_test = $&pdc"
echo "pu_code_under_test = $&puc"

* Report the legs at the codes under test
let r_pd_leg = v(oned) / (-i(voned))
let r_pu_leg = ($supply - v(oneu)) / i(voneu)
let r_pd_five = v(fived) / (-i(vfived))
let r_pu_five = ($supply - v(fiveu)) / i(vfiveu)
echo "r_pd_leg = $&r_pd_leg"
echo "r_pu_leg = $&r_pu_leg"
echo "r_pd_five = $&r_pd_five"
echo "r_pu_five = $&r_pu_five"
let r_rck_leg = ($supply - v(rckon)) / i(vrckon)
let i_rck_off = 1e6 * i(vrckoff)
echo "r_rck_leg = $&r_rck_leg"
echo "i_rck_off_ua = $&i_rck_off"
let i_pd_off = 1e6 * (-i(voffd))
let i_pu_off = 1e6 * i(voffu)
echo "i_pd_off_ua = $&i_pd_off"
echo "i_pu_off_ua = $&i_pu_off"

* Step every code of one leg
set code = 0
while $code < 64
  let weight = 1
  foreach k 1 2 3 4 5 6
    let bit = floor($code/weight) - 2*floor($code/(2*weight))
    let on = $supply * bit
    let off = $supply * (1 - bit)
    alter vsd$k dc = $&on
    alter vsu$k dc = $&off
    let weight = 2 * weight
  end
  op
  let rd = v(sweepd) / (-i(vsweepd))
  let ru = ($supply - v(sweepu)) / i(vsweepu)
  echo "r_pd_code$code = $&rd"
  echo "r_pu_code$code = $&ru"
  let next = $code + 1
  set code = "$&next"
end

* Sweep the pad from VDD/2 to VDD for the pull-up
foreach pad oneu fiveu
  let start = $supply / 2
  let stop = $supply - 0.01
  let increment = (stop - start) / 30
  dc v$pad $&start $&stop $&increment
  let r = ($supply - v($pad)) / i(v$pad)
  let deviation = 100 * abs(r / r[0] - 1)
  let worst = vecmax(deviation)
  echo "lin_pu_pct_$pad = $&worst"
end

* Integrate the charge into each gate net
tran 2p 8n
foreach k 0 1 2 3 4 5 6
  let from = ($k + 0.9) * 1e-9
  let to = ($k + 1.9) * 1e-9
  meas tran qd$k integ i(vgd$k) from=$&from to=$&to
  meas tran qu$k integ i(vgu$k) from=$&from to=$&to
  let cd = 1e15 * abs(qd$k) / $supply
  let cu = 1e15 * abs(qu$k) / $supply
  echo "cg_pd_g$k = $&cd"
  echo "cg_pu_g$k = $&cu"
end
.endc
.end

* Pad capacitance at 0.75 VDD
.include $ROOT/circuits/pad/pad_esd.spice
.include $ROOT/circuits/tx/tx_pulldown.spice
.include $ROOT/circuits/tx/odt_pullup.spice

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Pad alone, core open
xalone padalone corealone vdd vss pad_esd
valone padalone 0 dc {0.75*vdd} ac 1

* Pad with every leg off
xoff padoff coreoff vdd vss pad_esd
xoffd coreoff
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vdd vss tx_pulldown
xoffu coreoff
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd vdd
+ vdd vss odt_pullup
voff padoff 0 dc {0.75*vdd} ac 1

* Pad in a read, ODT on at code 27, the typical code nearest 240 ohm
xread padread coreread vdd vss pad_esd
xreadd coreread
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vdd vss tx_pulldown
xreadu coreread
+ vss vss vss vdd vss vss vdd  vss vss vss vdd vss vss vdd  vss vss vss vdd vss vss vdd
+ vss vss vss vdd vss vss vdd  vss vss vss vdd vss vss vdd
+ vdd vss odt_pullup
vread padread 0 dc {0.75*vdd} ac 1

.control
* Read the capacitance from the pad admittance at 100 MHz and 1 GHz
ac dec 1 1e8 1e9
let omega = 2 * pi * frequency
let c_alone = 1e15 * abs(imag(i(valone))) / omega
let c_off = 1e15 * abs(imag(i(voff))) / omega
let c_read = 1e15 * abs(imag(i(vread))) / omega
let c_legs = c_off - c_alone
let g_read = abs(real(i(vread)))
let r_read = 1 / g_read
let c_alone_low = c_alone[0]
let c_alone_high = c_alone[1]
let c_off_high = c_off[1]
let c_legs_high = c_legs[1]
let c_read_high = c_read[1]
let r_read_low = r_read[0]
echo "c_pad_esd_100meg_ff = $&c_alone_low"
echo "c_pad_esd_ff = $&c_alone_high"
echo "c_pad_legs_off_ff = $&c_off_high"
echo "c_legs_off_ff = $&c_legs_high"
echo "c_pad_read_ff = $&c_read_high"
echo "r_pad_read_code27_ohm = $&r_read_low"
.endc
.end

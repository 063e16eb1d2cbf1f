Supply into a resistor
vsupply vdd 0 pwl(0 0 1n 0 1.1n 1.8)
rload vdd 0 1k

.control
tran 50p 5n
wrdata supply_resistor.txt v(vdd) i(vsupply)
.endc
.end

* DRAM bench model
.subckt dram_model pad drive

* POD driver, 48 ohm behind the bench source
rdriver drive die 48

* Die pad and ESD
cpad die 0 200f

* Package, 0.5 nH with the pad's 200 fF looks like 50 ohm for about 10 ps
lpackage die pad 0.5n

.ends dram_model

* DQ pad and ESD

.subckt pad_esd pad core vdd vss

* Pad metal estimate
* The PDK has no device for bond-pad metal, so its plate capacitance is an estimate from the kit's extraction values.
cw_pad pad vss 39f $ 60 x 60 um met4 under met5, 8.4 aF/um2 and 37 aF/um to substrate

* Diodes to both rails
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=63 perim=67 $ 2 x 31.5 um stripe, 85 fF at 0.75 VDD
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=63 perim=67 $ 2 x 31.5 um stripe, 66 fF at 0.75 VDD

* Route to the legs
rlink pad core sky130_fd_pr__res_generic_m4 w=10 l=50 $ 0.23 ohm of met4
cw_core core vss 9f $ 50 um of 10 um met4, 8.4 aF/um2 and 37 aF/um to substrate

.ends pad_esd

* Counting divide-by-two
.subckt div2c clk rst out vdd vss

* Reset inversion
* inv_1, drives one reset pin
xrun rst vss vss vdd vdd run sky130_fd_sc_hd__inv_1

* Toggle flip-flop
* dfrbp_1 is static, so the 100 MHz input has no leakage limit
xtoggle clk back run vss vss vdd vdd out back sky130_fd_sc_hd__dfrbp_1

.ends div2c

* Divide-by-3/4 with bypass
.subckt div34 clk rst div3 bypass out vdd vss

* Reset and bypass decode
* inv_1, drives one gate input
xrun rst vss vss vdd vdd run sky130_fd_sc_hd__inv_1
* nor2_1, the counter stays cleared in reset and in bypass
xclear rst bypass vss vss vdd vdd count_en sky130_fd_sc_hd__nor2_1

* Two-bit counter
* dfrtp_1, still counts at 1.2 GHz at ss_hot, twice the 650 MHz that the fastest band needs
xbit0 clk next0 count_en vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
* as xbit0
xbit1 clk q0 count_en vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1

* Next state of bit 0
* a21oi_1 forms !(q1 | q0 & div3), the only gate in the loop
xnext q0 div3 q1 vss vss vdd vdd next0 sky130_fd_sc_hd__a21oi_1

* Output select
* a31o_2 forms q1 | clk & bypass & run and drives the feedback buffer, div2c and the wire to them
xout clk bypass run q1 vss vss vdd vdd out sky130_fd_sc_hd__a31o_2

.ends div34

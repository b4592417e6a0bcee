* Behavioural stand-ins for loop development
* These blocks only close the loop while the transistor blocks are designed. No signed-off
* deck includes this file.

.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model gand d_and(rise_delay=20p fall_delay=20p)
.model gbuf d_buffer(rise_delay=300p fall_delay=20p)
.model ginv d_inverter(rise_delay=10p fall_delay=10p)
.model one d_pullup(load=1f)
.model zero d_pulldown(load=1f)

.subckt refbuf in out vdd vss
e1 out vss in vss 1
.ends

.subckt pfd ref fb rst up dn win vdd vss
aref [ref fb rst] [dref dfb drst] adc
ahi hi one
alo lo zero
aup hi dref lo clr dup dupb ff
adn hi dfb lo clr ddn ddnb ff
aand [dup ddn] both gand
adel both bothd gbuf
aor [bothd drst] clr dor
.model dor d_or(rise_delay=10p fall_delay=10p)
aout [dup ddn lo] [up dn win] dac
.ends

.subckt cpump up dn en icp out vdd vss
bcp vss out i = 25u * v(en)/1.8 * (v(up)/1.8 - v(dn)/1.8)
.ends

.subckt loop_filter vctrl vmid preset hold vdd vss
r1 vctrl rb 27k
c2 vctrl vss 0.28p
c1 c1 vss 4.2p
shold rb c1 hold vss swopen
efollow fo vss c1 vss 1
sdrive fo rb hold vss swclosed
spre vctrl vmid preset vss swclosed
spre1 c1 vmid preset vss swclosed
.model swopen sw(vt=0.9 ron=1e9 roff=10)
.model swclosed sw(vt=0.9 ron=10 roff=1e12)
.ends

.subckt vco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd vss
bf freq vss v = 800e6 * (8 + (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/1.8) / 15 * (1 + 0.571 * (v(vctrl) - 0.85))
aph freq ph phase
.model phase int(gain=1 out_ic=0.3 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1)
bclk clkdiv vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * v(ph)))
vmid vmid vss 0.85
rclk0 clkdiv clk0 1
rclk90 clkdiv clk90 1
rclk180 clkdiv clk180 1
rclk270 clkdiv clk270 1
ricp icp vss 1meg
.ends

.subckt div2 clk rst out vdd vss
aclk [clk rst] [dclk drst] adc
ahi hi one
alo lo zero
at qb dclk lo drst q qb ff
aout [q] [out] dac
.ends

.subckt div34 clk rst div3 bypass out vdd vss
aclk [clk rst] [dclk drst] adc
alo lo zero
a1 q1b dclk lo drst q1 q1b ff
a2 q2b q1b lo drst q2 q2b ff
aout [q2] [out] dac
.ends

.subckt div2c clk rst out vdd vss
xd clk rst out vdd vss div2
.ends

* Ring oscillator with bias and buffers
.subckt vco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd vss

* Bias
Xbias vctrl b0 b1 b2 b3 ring_en vbn vbp vmid icp vdd vss bias_gen

* Rings
Xcore subp subn vbn vbp sel14 out1p out1n out2p out2n out3p out3n out4p out4n vdd vss ring_core
Xsub out4p out4n subp subn vbn vbp sel14 vdd vss subring

* Phase buffers
Xbuf0 out1p out1n sel14 clk0 vdd vss buf_d2s
Xbuf180 out1n out1p sel14 clk180 vdd vss buf_d2s
Xbuf90 out3p out3n sel14 clk90 vdd vss buf_d2s
Xbuf270 out3n out3p sel14 clk270 vdd vss buf_d2s

* Divider tap and dummies
Xbufdiv out2p out2n sel14 clkdiv vdd vss buf_d2s
Xdummy2 out2n out2p sel14 dummy2 vdd vss buf_d2s
Xdummy4p out4p out4n sel14 dummy4p vdd vss buf_d2s
Xdummy4n out4n out4p sel14 dummy4n vdd vss buf_d2s

* Wire loads, 1 fF per 10 um
Cw_vbn vbn vss 20f
Cw_vbp vbp vss 20f
* Wire from the drawn core to the sub-ring, which the core's extraction leaves out. It gives out4 the
* wire of out1 to out3, whose drawn columns run on to their dummy inputs, and so evens the ring's spacing.
Cw_out4p out4p vss 5f
Cw_out4n out4n vss 5f
.ends vco

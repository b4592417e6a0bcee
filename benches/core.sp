* Drawn four-stage core at the top of its range

* Blocks around the core, schematics
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/buf_d2s.sp
.include $ROOT/cells/delay_cell.sp

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Controls: band 15, vctrl at the top of its window, four-stage ring
Vctrl vctrl 0 1.2
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Ven ring_en 0 {vdd}
Vsel sel14 0 0

* Bias generator, with the pump's reference diode on its icp pin as in the loop
Xbias vctrl b0 b1 b2 b3 ring_en vbn vbp vmid icp vdd vss bias_gen
Xmcp icp icp vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vbn vbn vss 20f
Cw_vbp vbp vss 20f

* Device under test
Xcore subp subn vbn vbp sel14 out1p out1n out2p out2n out3p out3n out4p out4n vdd vss ring_core

* Sub-ring ends: its first stage loads out4, and a disabled stage holds subp and subn high
Xsub out4p out4n subp subn vbn vbp sel14 vdd vss delay_cell

* Buffers on every core output, as in the oscillator
Xbuf0 out1p out1n sel14 clk0 vdd vss buf_d2s
Xbuf180 out1n out1p sel14 clk180 vdd vss buf_d2s
Xbuf90 out3p out3n sel14 clk90 vdd vss buf_d2s
Xbuf270 out3n out3p sel14 clk270 vdd vss buf_d2s
Xbufdiv out2p out2n sel14 clkdiv vdd vss buf_d2s
Xdummy2 out2n out2p sel14 dummy2 vdd vss buf_d2s
Xdummy4p out4p out4n sel14 dummy4p vdd vss buf_d2s
Xdummy4n out4n out4p sel14 dummy4n vdd vss buf_d2s
Cl0 clk0 vss 30f
Cl90 clk90 vss 30f
Cl180 clk180 vss 30f
Cl270 clk270 vss 30f
Cldiv clkdiv vss 5f

* Ring output, differential
Bring ring 0 v = v(out1p) - v(out1n)

* Start the ring in one direction
.ic v(out1p)={vdd} v(out1n)={vdd-0.3} v(out2p)={vdd-0.3} v(out2n)={vdd} v(out3p)={vdd-0.3} v(out3n)={vdd} v(out4p)={vdd} v(out4n)={vdd-0.3}

.options method=trap
.tran 10p 24n

.control
set num_threads=1
run

* Time ten periods after six rising crossings of start-up
meas tran t_first when v(ring)=0 rise=6
meas tran t_last when v(ring)=0 rise=16
let f4_highest_mhz = 10 / (t_last - t_first) / 1e6
print f4_highest_mhz
.endc

.end

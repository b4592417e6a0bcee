Feedback dividers in every mode

* Supplies
* The dividers of each chain have their own source, so the power excludes clock buffers and loads.
vmain main 0 {vdd}
vdiv800 dv800 0 {vdd}
vdiv600 dv600 0 {vdd}
vdiv200 dv200 0 {vdd}
vdivfast4 dvfast4 0 {vdd}
vdivfast3 dvfast3 0 {vdd}

* Reset release
* Every clock rises a quarter period after rst falls, so the first edge meets the release with margin.
vrst rstsrc 0 pwl(0 {vdd} 5n {vdd} 5.08n 0)

* 800 MHz mode, divide by 8
vck800 src800 0 pulse(0 {vdd} 0.3225n 60p 60p 565.0p 1250.0p)
xckbuf_800 src800 0 0 main main clk800 sky130_fd_sc_hd__buf_2
xrstbuf_800 rstsrc 0 0 main main rst800 sky130_fd_sc_hd__buf_2
xdiv2_800 clk800 rst800 half800 dv800 0 div2
Cw_half800 half800 0 2f
xdiv34_800 half800 rst800 0 0 fb800 dv800 0 div34
xdiv2c_800 fb800 rst800 fbc800 dv800 0 div2c
* One inv_1 for each PFD gate on fb and each counter clock pin on fbc
xpfd1_800 fb800 0 0 main main pfd1_800 sky130_fd_sc_hd__inv_1
xpfd2_800 fb800 0 0 main main pfd2_800 sky130_fd_sc_hd__inv_1
xpfd3_800 fb800 0 0 main main pfd3_800 sky130_fd_sc_hd__inv_1
xpfd4_800 fb800 0 0 main main pfd4_800 sky130_fd_sc_hd__inv_1
xpfd5_800 fb800 0 0 main main pfd5_800 sky130_fd_sc_hd__inv_1
Cw_fb800 fb800 0 5f
xcount1_800 fbc800 0 0 main main count1_800 sky130_fd_sc_hd__inv_1
xcount2_800 fbc800 0 0 main main count2_800 sky130_fd_sc_hd__inv_1
Cw_fbc800 fbc800 0 20f

* 600 MHz mode, divide by 6
vck600 src600 0 pulse(0 {vdd} 0.4267n 60p 60p 773.3p 1666.7p)
xckbuf_600 src600 0 0 main main clk600 sky130_fd_sc_hd__buf_2
xrstbuf_600 rstsrc 0 0 main main rst600 sky130_fd_sc_hd__buf_2
xdiv2_600 clk600 rst600 half600 dv600 0 div2
Cw_half600 half600 0 2f
xdiv34_600 half600 rst600 main 0 fb600 dv600 0 div34
xdiv2c_600 fb600 rst600 fbc600 dv600 0 div2c
xpfd1_600 fb600 0 0 main main pfd1_600 sky130_fd_sc_hd__inv_1
xpfd2_600 fb600 0 0 main main pfd2_600 sky130_fd_sc_hd__inv_1
xpfd3_600 fb600 0 0 main main pfd3_600 sky130_fd_sc_hd__inv_1
xpfd4_600 fb600 0 0 main main pfd4_600 sky130_fd_sc_hd__inv_1
xpfd5_600 fb600 0 0 main main pfd5_600 sky130_fd_sc_hd__inv_1
Cw_fb600 fb600 0 5f
xcount1_600 fbc600 0 0 main main count1_600 sky130_fd_sc_hd__inv_1
xcount2_600 fbc600 0 0 main main count2_600 sky130_fd_sc_hd__inv_1
Cw_fbc600 fbc600 0 20f

* 200 MHz mode, divide by 2
vck200 src200 0 pulse(0 {vdd} 1.26n 60p 60p 2440.0p 5000.0p)
xckbuf_200 src200 0 0 main main clk200 sky130_fd_sc_hd__buf_2
xrstbuf_200 rstsrc 0 0 main main rst200 sky130_fd_sc_hd__buf_2
xdiv2_200 clk200 rst200 half200 dv200 0 div2
Cw_half200 half200 0 2f
xdiv34_200 half200 rst200 0 main fb200 dv200 0 div34
xdiv2c_200 fb200 rst200 fbc200 dv200 0 div2c
xpfd1_200 fb200 0 0 main main pfd1_200 sky130_fd_sc_hd__inv_1
xpfd2_200 fb200 0 0 main main pfd2_200 sky130_fd_sc_hd__inv_1
xpfd3_200 fb200 0 0 main main pfd3_200 sky130_fd_sc_hd__inv_1
xpfd4_200 fb200 0 0 main main pfd4_200 sky130_fd_sc_hd__inv_1
xpfd5_200 fb200 0 0 main main pfd5_200 sky130_fd_sc_hd__inv_1
Cw_fb200 fb200 0 5f
xcount1_200 fbc200 0 0 main main count1_200 sky130_fd_sc_hd__inv_1
xcount2_200 fbc200 0 0 main main count2_200 sky130_fd_sc_hd__inv_1
Cw_fbc200 fbc200 0 20f

* Fastest band, divide by 8
vckfast4 srcfast4 0 pulse(0 {vdd} 0.5869n 60p 60p 324.6p 769.2p)
xckbuf_fast4 srcfast4 0 0 main main clkfast4 sky130_fd_sc_hd__buf_2
xrstbuf_fast4 rstsrc 0 0 main main rstfast4 sky130_fd_sc_hd__buf_2
xdiv2_fast4 clkfast4 rstfast4 halffast4 dvfast4 0 div2
Cw_halffast4 halffast4 0 2f
xdiv34_fast4 halffast4 rstfast4 0 0 fbfast4 dvfast4 0 div34
xdiv2c_fast4 fbfast4 rstfast4 fbcfast4 dvfast4 0 div2c
xpfd1_fast4 fbfast4 0 0 main main pfd1_fast4 sky130_fd_sc_hd__inv_1
xpfd2_fast4 fbfast4 0 0 main main pfd2_fast4 sky130_fd_sc_hd__inv_1
xpfd3_fast4 fbfast4 0 0 main main pfd3_fast4 sky130_fd_sc_hd__inv_1
xpfd4_fast4 fbfast4 0 0 main main pfd4_fast4 sky130_fd_sc_hd__inv_1
xpfd5_fast4 fbfast4 0 0 main main pfd5_fast4 sky130_fd_sc_hd__inv_1
Cw_fbfast4 fbfast4 0 5f
xcount1_fast4 fbcfast4 0 0 main main count1_fast4 sky130_fd_sc_hd__inv_1
xcount2_fast4 fbcfast4 0 0 main main count2_fast4 sky130_fd_sc_hd__inv_1
Cw_fbcfast4 fbcfast4 0 20f

* Fastest band, divide by 6
vckfast3 srcfast3 0 pulse(0 {vdd} 0.5869n 60p 60p 324.6p 769.2p)
xckbuf_fast3 srcfast3 0 0 main main clkfast3 sky130_fd_sc_hd__buf_2
xrstbuf_fast3 rstsrc 0 0 main main rstfast3 sky130_fd_sc_hd__buf_2
xdiv2_fast3 clkfast3 rstfast3 halffast3 dvfast3 0 div2
Cw_halffast3 halffast3 0 2f
xdiv34_fast3 halffast3 rstfast3 main 0 fbfast3 dvfast3 0 div34
xdiv2c_fast3 fbfast3 rstfast3 fbcfast3 dvfast3 0 div2c
xpfd1_fast3 fbfast3 0 0 main main pfd1_fast3 sky130_fd_sc_hd__inv_1
xpfd2_fast3 fbfast3 0 0 main main pfd2_fast3 sky130_fd_sc_hd__inv_1
xpfd3_fast3 fbfast3 0 0 main main pfd3_fast3 sky130_fd_sc_hd__inv_1
xpfd4_fast3 fbfast3 0 0 main main pfd4_fast3 sky130_fd_sc_hd__inv_1
xpfd5_fast3 fbfast3 0 0 main main pfd5_fast3 sky130_fd_sc_hd__inv_1
Cw_fbfast3 fbfast3 0 5f
xcount1_fast3 fbcfast3 0 0 main main count1_fast3 sky130_fd_sc_hd__inv_1
xcount2_fast3 fbcfast3 0 0 main main count2_fast3 sky130_fd_sc_hd__inv_1
Cw_fbcfast3 fbcfast3 0 20f

.options method=trap
.tran 15p 32n 0 15p

* Figures, 800 MHz mode, divide by 8
.meas tran fbper800 trig v(fb800) val={vdd/2} rise=2 targ v(fb800) val={vdd/2} rise=3
.meas tran fb_800_mhz param='1e-6/fbper800'
.meas tran fbcper800 trig v(fbc800) val={vdd/2} rise=1 targ v(fbc800) val={vdd/2} rise=2
.meas tran fbc_800_mhz param='1e-6/fbcper800'
.meas tran wait800 trig v(rst800) val={vdd/2} fall=1 targ v(fb800) val={vdd/2} rise=1
.meas tran reset_800_ns param='wait800*1e9'
.meas tran reset_800_periods param='wait800*800e6'
.meas tran high800 trig v(fb800) val={vdd/2} rise=2 targ v(fb800) val={vdd/2} fall=2
.meas tran fb_high_800_ns param='high800*1e9'
.meas tran supply800 avg i(vdiv800) from=10n to=30n
.meas tran power_800_uw param='-supply800*vdd*1e6'

* Figures, 600 MHz mode, divide by 6
.meas tran fbper600 trig v(fb600) val={vdd/2} rise=2 targ v(fb600) val={vdd/2} rise=3
.meas tran fb_600_mhz param='1e-6/fbper600'
.meas tran fbcper600 trig v(fbc600) val={vdd/2} rise=1 targ v(fbc600) val={vdd/2} rise=2
.meas tran fbc_600_mhz param='1e-6/fbcper600'
.meas tran wait600 trig v(rst600) val={vdd/2} fall=1 targ v(fb600) val={vdd/2} rise=1
.meas tran reset_600_ns param='wait600*1e9'
.meas tran reset_600_periods param='wait600*600e6'
.meas tran high600 trig v(fb600) val={vdd/2} rise=2 targ v(fb600) val={vdd/2} fall=2
.meas tran fb_high_600_ns param='high600*1e9'
.meas tran supply600 avg i(vdiv600) from=10n to=30n
.meas tran power_600_uw param='-supply600*vdd*1e6'

* Figures, 200 MHz mode, divide by 2
.meas tran fbper200 trig v(fb200) val={vdd/2} rise=2 targ v(fb200) val={vdd/2} rise=3
.meas tran fb_200_mhz param='1e-6/fbper200'
.meas tran fbcper200 trig v(fbc200) val={vdd/2} rise=1 targ v(fbc200) val={vdd/2} rise=2
.meas tran fbc_200_mhz param='1e-6/fbcper200'
.meas tran wait200 trig v(rst200) val={vdd/2} fall=1 targ v(fb200) val={vdd/2} rise=1
.meas tran reset_200_ns param='wait200*1e9'
.meas tran reset_200_periods param='wait200*200e6'
.meas tran high200 trig v(fb200) val={vdd/2} rise=2 targ v(fb200) val={vdd/2} fall=2
.meas tran fb_high_200_ns param='high200*1e9'
.meas tran supply200 avg i(vdiv200) from=10n to=30n
.meas tran power_200_uw param='-supply200*vdd*1e6'

* Figures, fastest band, divide by 8
.meas tran fbperfast4 trig v(fbfast4) val={vdd/2} rise=2 targ v(fbfast4) val={vdd/2} rise=3
.meas tran fb_fast4_mhz param='1e-6/fbperfast4'
.meas tran fbcperfast4 trig v(fbcfast4) val={vdd/2} rise=1 targ v(fbcfast4) val={vdd/2} rise=2
.meas tran fbc_fast4_mhz param='1e-6/fbcperfast4'

* Figures, fastest band, divide by 6
.meas tran fbperfast3 trig v(fbfast3) val={vdd/2} rise=2 targ v(fbfast3) val={vdd/2} rise=3
.meas tran fb_fast3_mhz param='1e-6/fbperfast3'
.meas tran fbcperfast3 trig v(fbcfast3) val={vdd/2} rise=1 targ v(fbcfast3) val={vdd/2} rise=2
.meas tran fbc_fast3_mhz param='1e-6/fbcperfast3'

.control
set num_threads=1
.endc

.end

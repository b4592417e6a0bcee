* Four-stage core ring
.subckt ring_core subp subn vbn vbp sel14 out1p out1n out2p out2n out3p out3n out4p out4n vdd vss

* Core stages
X1 out4n out4p subn subp out1p out1n vbn vbp sel14 vdd vss splice_cell
X2 out1p out1n vdd vdd out2p out2n vbn vbp vss vdd vss splice_cell
X3 out2p out2n vdd vdd out3p out3n vbn vbp vss vdd vss splice_cell
X4 out3p out3n vdd vdd out4p out4n vbn vbp vss vdd vss splice_cell

* Dummy delay-cell inputs
X5 out1p out1n dummy1p dummy1n vbn vbp vss vdd vss delay_cell
X6 out2p out2n dummy2p dummy2n vbn vbp vss vdd vss delay_cell
X7 out3p out3n dummy3p dummy3n vbn vbp vss vdd vss delay_cell

* Wire loads, 1 fF per 10 um
Cw_out1p out1p vss 6f
Cw_out1n out1n vss 6f
Cw_out2p out2p vss 6f
Cw_out2n out2n vss 6f
Cw_out3p out3p vss 6f
Cw_out3n out3n vss 6f
Cw_out4p out4p vss 6f
Cw_out4n out4n vss 6f
.ends ring_core

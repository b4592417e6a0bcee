* Ten-stage sub-ring
.subckt subring inp inn outp outn vbn vbp en vdd vss

* Stages
X1 inp inn s1p s1n vbn vbp en vdd vss delay_cell
X2 s1p s1n s2p s2n vbn vbp en vdd vss delay_cell
X3 s2p s2n s3p s3n vbn vbp en vdd vss delay_cell
X4 s3p s3n s4p s4n vbn vbp en vdd vss delay_cell
X5 s4p s4n s5p s5n vbn vbp en vdd vss delay_cell
X6 s5p s5n s6p s6n vbn vbp en vdd vss delay_cell
X7 s6p s6n s7p s7n vbn vbp en vdd vss delay_cell
X8 s7p s7n s8p s8n vbn vbp en vdd vss delay_cell
X9 s8p s8n s9p s9n vbn vbp en vdd vss delay_cell
X10 s9p s9n outp outn vbn vbp en vdd vss delay_cell

* Wire loads, those of a drawn core output
Cw_s1p s1p vss 22f
Cw_s1n s1n vss 22f
Cw_s2p s2p vss 22f
Cw_s2n s2n vss 22f
Cw_s3p s3p vss 22f
Cw_s3n s3n vss 22f
Cw_s4p s4p vss 22f
Cw_s4n s4n vss 22f
Cw_s5p s5p vss 22f
Cw_s5n s5n vss 22f
Cw_s6p s6p vss 22f
Cw_s6n s6n vss 22f
Cw_s7p s7p vss 22f
Cw_s7n s7n vss 22f
Cw_s8p s8p vss 22f
Cw_s8n s8n vss 22f
Cw_s9p s9p vss 22f
Cw_s9n s9n vss 22f
Cw_outp outp vss 22f
Cw_outn outn vss 22f
.ends subring

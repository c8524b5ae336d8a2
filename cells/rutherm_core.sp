* rutherm analog top level, instances only

.subckt rutherm_core VDD VDDB VSS SNS SNSB VINP VINN
+ ENDA_HI ENDB_HI MUX_TEST MUX_SWAP SAMP_TOP SAMP CONV CMP_EN
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ RDY DEC

xbridge ENDA_HI ENDB_HI SNS SNSB VN VDD VDDB VSS bridge

xmux SNS VN VINP VINN AP AN MUX_TEST MUX_SWAP VDD VSS testmux

xsampler AP AN TOPP TOPN SAMP_TOP SAMP
+ PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL VDD VSS sampler

xcdac TOPP TOPN PS PU1 PU2 PU3 PU4 PU5 PU6 PU7 PB5 PB4 PB3 PB2 PB1 PB0 PL
+ NS NU1 NU2 NU3 NU4 NU5 NU6 NU7 NB5 NB4 NB3 NB2 NB1 NB0 NL
+ DAC_U1 DAC_U2 DAC_U3 DAC_U4 DAC_U5 DAC_U6 DAC_U7 DAC_B5 DAC_B4 DAC_B3 DAC_B2 DAC_B1 DAC_B0 DAC_LSB DAC_HALF
+ CONV SAMP VDD VSS cdac

* a rising top plate on the p side means the trial is too large, so TOPN is the comparator's positive input
xcomparator TOPN TOPP GO DEC rdy_comparator VDD VSS comparator

xloop CMP_EN rdy_comparator GO VDD VSS loopdelay

xready rdy_comparator RDY VDD VSS readybuffer

* wire loads between the blocks; the analog nets carry theirs inside the cells
cw_go GO VSS 10f
cw_rdy_comparator rdy_comparator VSS 5f
cw_rdy RDY VSS 15f
cw_dec DEC VSS 15f
.ends rutherm_core

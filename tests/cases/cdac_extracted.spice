* made-up netlist in the form of a flat extraction of the drawn DAC: one device a unit, extracted net names,
* parasitic capacitors, a unit with its top plate on the far node, and one with m
.subckt cdac TOPP TOPN PS PU1 PL NS NU1 NL
+ DAC_U1 CONV SAMP VDD VSS
X0 TOPP PS sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X1 TOPP PS sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X2 TOPP PS sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X3 TOPN NS sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X4 TOPN NS sky130_fd_pr__cap_mim_m3_1 l=1.25
+ w=1.25
X5 TOPN NS sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X6 TOPP PU1 sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25 m=2
X7 TOPN NU1 sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X8 TOPN NU1 sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X9 TOPP unit_11/a_312_88# sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X10 a_120_88# TOPN sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X11 a_120_88# NL sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
X12 unit_11/a_312_88# PL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 TOPP VSS sky130_fd_pr__cap_mim_m3_1 l=1.25 w=1.25
C0 TOPP VSS 1.32e-15
C1 TOPP PS 2.1e-16
C2 TOPN a_120_88# 4.0e-17
.ends

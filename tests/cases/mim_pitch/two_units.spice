* Pixel whose CHOLD has two units
.subckt pixel VDD VSS HOLD PD
XD1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XCPD PD VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=1
.ends

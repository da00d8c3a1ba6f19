* The cells of bench params
* pixel
.subckt pixel VDD VSS VRST RST RST_B SEL VCOMP VTS VBN OUT1 OUT2
XD1 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XD2 VSS PD sky130_fd_pr__diode_pw2nd_05v5
+ area=2 perim=6
XCPD PD VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XMRN VRST RST PD VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMS1 VDD PD N1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMR1 N1 SEL OUT1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XCHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends pixel

* ptat_res
* One unit of 36.65 kohm at tt sets both resistors. The kit draws res_xhigh_po only
* 0.35, 0.69, 1.41, 2.85 or 5.73 um wide, so a unit is two parallel strips of w 5.73,
* l 207.91 (2,383 um2 a unit), and the length includes each strip's 53 ohm of ends.
* With 3 and 8 units, sigma(R2/R1) is 0.055 % (model bench, tt).
.subckt ptat_res VB VE2 VOUT VSS

* R1, 3 units, 110 kohm
XR1A1 VB R1AB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR1A2 VB R1AB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR1B1 R1AB R1BC VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR1B2 R1AB R1BC VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR1C1 R1BC VE2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR1C2 R1BC VE2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91

* R2, 8 units, 293 kohm
XR2A1 VOUT R2AB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2A2 VOUT R2AB VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2B1 R2AB R2BC VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2B2 R2AB R2BC VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2C1 R2BC R2CD VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2C2 R2BC R2CD VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2D1 R2CD R2DE VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2D2 R2CD R2DE VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2E1 R2DE R2EF VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2E2 R2DE R2EF VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2F1 R2EF R2FG VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2F2 R2EF R2FG VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2G1 R2FG R2GH VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2G2 R2FG R2GH VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2H1 R2GH VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
XR2H2 R2GH VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=207.91
.ends ptat_res

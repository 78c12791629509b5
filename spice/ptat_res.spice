* ptat_res
* One res_xhigh_po unit of 36.7 kohm (w 8.9, l 162, 1440 um2) sets both resistors.
* The unit area keeps sigma(R2/R1) near 0.084 % with 3 and 8 units.
.subckt ptat_res VB VE2 VOUT VSS

* R1, 3 units, 110 kohm
XR1A VB R1AB VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR1B R1AB R1BC VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR1C R1BC VE2 VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162

* R2, 8 units, 293 kohm
XR2A VOUT R2AB VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2B R2AB R2BC VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2C R2BC R2CD VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2D R2CD R2DE VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2E R2DE R2EF VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2F R2EF R2FG VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2G R2FG R2GH VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
XR2H R2GH VSS VSS sky130_fd_pr__res_xhigh_po w=8.9 l=162
.ends ptat_res

* tsense_analog
* Parent of the analog leaves. Wire loads are estimates for a compact floorplan
* (0.2 fF/um of metal 1 and 2). Every one sits on a net between blocks, which
* neither drawn cell (ptat_core, ota) contains, so they stay until the top level
* is drawn.
* PG (mirror gates) and PGSW (OTA side of the run and preset switches) are joined
* in tsense. They are separate ports only so that benches can break the loop there.
.subckt tsense_analog VDD VSS EN IBIAS VPTAT D5 D4 D3 D2 D1 D0 HALF CAL PRESET CMPEN COMP PG PGSW

* bias and core
Xbias VDD VSS IBIAS EN NB bias
Xcore VDD VSS PG VA VB VE2 VPTAT ptat_core
Xres VB VE2 VPTAT VSS ptat_res
Xstart VDD VSS PG VA VB NB CAL EN startup

* regulation and calibration
Xota VDD VSS INP INN OUT NB TRIMP TRIMN ota
Xdac VDD VSS NB D5 D4 D3 D2 D1 D0 HALF TRIMP TRIMN dac
Xsw VDD VSS VA VB PGSW OUT INP INN NB CAL PRESET calsw
Xcmp VDD VSS OUT PG NB CMPEN COMP comparator

* estimated wire loads
CWPG PG VSS 100f
CWVA VA VSS 40f
CWVB VB VSS 40f
CWVE2 VE2 VSS 60f
CWVPTAT VPTAT VSS 60f
CWINP INP VSS 20f
CWINN INN VSS 20f
CWOUT OUT VSS 20f
CWNB NB VSS 100f
CWTRIMP TRIMP VSS 20f
CWTRIMN TRIMN VSS 20f
CWCOMP COMP VSS 10f
.ends tsense_analog

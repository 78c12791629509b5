* ptat_core
* Written by gen_ptat_core.py; edit the script, not this file.
* Each mirror unit is four series pfet_01v8_lvt of w 24, l 20 (effective l 80, 1920 um2).
* The long unit runs near 0.3 V overdrive, so Vth mismatch enters the ratio at about 0.1 % a unit,
* while PG stays near 0.66 V at ss, 1.62 V, -40 C.
.subckt ptat_core VDD VSS PG VA VB VE2 VOUT

* Q1, one unit, in the centre of the 5x5 array
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 24 units around Q1, each its own instance for its own mismatch draw
XQ2_01 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_05 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_06 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_07 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_08 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_09 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy unit, gate off
XMD11 D11 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMD12 D12 VDD D11 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMD13 D13 VDD D12 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMD14 VDD VDD D13 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror A, 0.75 uA into Q1
XMA1 A1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMA2 A2 PG A1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMA3 A3 PG A2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMA4 VA PG A3 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output mirror K, first unit
XMK11 K11 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK12 K12 PG K11 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK13 K13 PG K12 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK14 VOUT PG K13 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror B, 0.75 uA into R1 and Q2
XMB1 B1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB2 B2 PG B1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB3 B3 PG B2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB4 VB PG B3 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output mirror K, second and third units, K = 3 sets 2.25 uA into R2
XMK21 K21 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK22 K22 PG K21 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK23 K23 PG K22 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK24 VOUT PG K23 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK31 K31 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK32 K32 PG K31 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK33 K33 PG K32 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMK34 VOUT PG K33 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* dummy unit, gate off
XMD21 D21 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMD22 D22 VDD D21 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMD23 D23 VDD D22 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMD24 VDD VDD D23 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pnp dummies, the ring around the 5x5 array, every terminal on VSS
XQD_01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* compensation on PG, lvt pmos in inversion, 30 pF in all
* The long mirror units lag like a line above 50 kHz at ss and -40 C, so the
* loop's unity gain is pulled down below them here.
XC1 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC2 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC3 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC4 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC5 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC6 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC7 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC8 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC9 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC10 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.58 ps=180.58
.ends ptat_core

# Analog core device units
set out build/layout/units
file mkdir $out

# generate one unit and export it under a plain name
proc unit {name device args} {
    global out
    set before [cellname list allcells]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && [string match "sky130_fd_pr__${device}_*" $cell]} {
            load $cell
            cellname rename $cell $name
            gds write $out/$name.gds
            puts "unit $name written"
        }
    }
}

# ptat_core
# The mirror unit has one gate contact at the top and metal on the bottom of its ring,
# so the rings of one row join on a single first-metal bar.
unit ptat_mirror_unit pfet_01v8_lvt w 24 l 20 nf 1 guard 1 topc 1 botc 0 viagb 100
unit ptat_cap_unit pfet_01v8_lvt w 25 l 4 nf 36 guard 1 viagl 100 viagr 100

# ota
unit ota_pair_unit nfet_01v8 w 20 l 2 nf 1 guard 0
unit ota_tail_unit nfet_01v8 w 1 l 4 nf 1 guard 0
unit ota_load_unit pfet_01v8_lvt w 1 l 9 nf 1 guard 0
unit ota_pcas_unit pfet_01v8_lvt w 4 l 1 nf 1 guard 0
unit ota_pbias_unit pfet_01v8_lvt w 0.42 l 17 nf 1 guard 0
unit ota_sink_unit nfet_01v8 w 2 l 16 nf 1 guard 0
unit ota_ncas_unit nfet_01v8 w 1 l 1 nf 1 guard 0
unit ota_casd_unit nfet_01v8 w 0.42 l 3 nf 1 guard 0
unit ota_shift_unit nfet_01v8_lvt w 2 l 2 nf 1 guard 0

# ptat_res
# One strip, without a guard ring, so that the row shares one ring of taps. Magic extracts
# it as res_xhigh_po_5p73 with the schematic's l, which the kit's combined models run as
# res_xhigh_po at w 5.73, so the drawn strip simulates at the schematic's value.
unit ptat_res_strip_unit res_xhigh_po_5p73 w 5.73 l 207.91 guard 0

# dac
# One gate contact each, on top before the units are turned, so that the
# switch pair stacks with its gate contacts on opposite sides.
unit dac_unit nfet_01v8 w 1 l 8 nf 1 guard 0 topc 1 botc 0
unit dac_switch_unit nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
unit dac_invn_unit nfet_01v8 w 0.42 l 0.8 nf 1 guard 0 topc 1 botc 0
unit dac_invp_unit pfet_01v8 w 0.42 l 0.8 nf 1 guard 0 topc 1 botc 0
unit dac_mirror_unit pfet_01v8 w 2 l 8 nf 1 guard 0 topc 1 botc 0
unit dac_copy_unit nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0

# comparator
# Every unit has its gate contact on one side only, the side away from its drain and
# source wiring: nmos at the bottom, pmos at the top.
unit comparator_logicp_unit pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
unit comparator_logicn_unit nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
unit comparator_switch_unit nfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 0 botc 1
unit comparator_ref_unit nfet_01v8 w 1 l 4 nf 1 guard 0 topc 0 botc 1
unit comparator_tail_unit pfet_01v8_lvt w 2 l 4 nf 1 guard 0 topc 1 botc 0
unit comparator_pair_unit pfet_01v8_lvt w 1 l 1 nf 1 guard 0 topc 1 botc 0
unit comparator_mirror_unit nfet_01v8 w 1 l 2 nf 1 guard 0 topc 0 botc 1
unit comparator_slowp_unit pfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
unit comparator_slown_unit nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0 botc 1
unit comparator_fastp_unit pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
unit comparator_fastn_unit nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1

# startup
unit startup_logicp_unit pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
unit startup_logicn_unit nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
unit startup_pullup_unit pfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0
unit startup_sense_unit pfet_01v8_lvt w 0.84 l 20 nf 1 guard 0 topc 1 botc 0
unit startup_sink_unit nfet_01v8 w 1 l 10 nf 1 guard 0 topc 0 botc 1
unit startup_invp_unit pfet_01v8 w 0.42 l 2 nf 1 guard 0 topc 1 botc 0
unit startup_invn_unit nfet_01v8 w 0.42 l 2 nf 1 guard 0 topc 0 botc 1
unit startup_switch_unit nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1
unit startup_kick_unit nfet_01v8 w 10 l 1 nf 1 guard 0 topc 0 botc 1

# bias
unit bias_diode_unit nfet_01v8 w 1 l 4 nf 1 guard 0 topc 0 botc 1
unit bias_switch_unit nfet_01v8 w 4 l 0.5 nf 1 guard 0 topc 0 botc 1
unit bias_logic_unit nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
unit bias_pmos_unit pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1

# calsw
unit calsw_pswitch_unit pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
unit calsw_plong_unit pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
unit calsw_pslow_unit pfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0 botc 1
unit calsw_nswitch_unit nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
unit calsw_nslow_unit nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
unit calsw_nstarve_unit nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0
unit calsw_nlvtswitch_unit nfet_01v8_lvt w 0.42 l 0.3 nf 1 guard 0 topc 1 botc 0
unit calsw_nlvtlong_unit nfet_01v8_lvt w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
unit calsw_cap_unit cap_mim_m3_1 w 2.5 l 2.5

quit -noprompt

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

# dac
# One gate contact each, on top before the units are turned, so that the
# switch pair stacks with its gate contacts on opposite sides.
unit dac_unit nfet_01v8 w 1 l 8 nf 1 guard 0 topc 1 botc 0
unit dac_switch_unit nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
unit dac_invn_unit nfet_01v8 w 0.42 l 0.8 nf 1 guard 0 topc 1 botc 0
unit dac_invp_unit pfet_01v8 w 0.42 l 0.8 nf 1 guard 0 topc 1 botc 0
unit dac_mirror_unit pfet_01v8 w 2 l 8 nf 1 guard 0 topc 1 botc 0
unit dac_copy_unit nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0
quit -noprompt

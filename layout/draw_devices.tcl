# Draws each device of the list in $env(DEVICE_LIST) with the kit's own generator.
# A line of the list is: cell kind w l nf (w per finger, um). One GDS per cell goes into the working folder.

set list_file [open $env(DEVICE_LIST)]
set lines [split [read $list_file] "\n"]
close $list_file

foreach line $lines {
    if {[llength $line] < 5} continue
    lassign $line cell kind w l nf

    load $cell
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    if {$kind ne "cap_mim_m3_1"} {
        dict set params nf $nf
    }
    sky130::sky130_fd_pr__${kind}_draw $params
    gds write $cell.gds

    # Lone MIM extraction: Magic puts a plate-edge capacitance beside the device, which the
    # core's capacitance report takes off again to show the wiring alone
    if {$kind eq "cap_mim_m3_1"} {
        extract all
        ext2spice cthresh 0
        ext2spice
    }
}
quit -noprompt

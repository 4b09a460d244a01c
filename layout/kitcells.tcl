# kitcells: the kit's standard cells extracted from their own layout, with junction areas and
# every coupling capacitance, into build/kitcells/NAME.spice. The cells come from CELLS.

set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
set out [file normalize build/kitcells]
file mkdir $out

foreach name $::env(CELLS) {
    load [file join $library $name.mag]
    select top cell
    extract path $out
    extract all

    # ext2spice lvs leaves out capacitance, so cthresh comes after it
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice scale off
    ext2spice -p $out -o [file join $out $name.spice]
}
quit -noprompt

# capacitance-only extraction of build/gds/driver_core.gds, flat, into build/layout

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root/build/layout
gds read $root/build/gds/driver_core.gds
load driver_core
flatten driver_core_flat
load driver_core_flat
box values 0 0 0 0
foreach name {DIN OE NCODE0 NCODE1 NCODE2 PCODE0 PCODE1 PCODE2 VN VP VPS PAD VDD VDDIO VSS} {
    findlabel $name
    port make
}
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o driver_core_magic.spice
quit -noprompt

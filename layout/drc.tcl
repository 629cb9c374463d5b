# Magic's full DRC of build/gds/driver_core.gds

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root/build/layout
gds read $root/build/gds/driver_core.gds
load driver_core
select top cell

drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    foreach area [lrange $boxes 0 2] { puts "    at [lmap v $area {expr {$v * 0.005}}] um" }
    incr errors [llength $boxes]
}
puts "drc errors: $errors"
drc off

quit -noprompt

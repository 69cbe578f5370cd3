# Master names of every instance in an OpenDB database, sorted and unique.
# openroad passes no script arguments, so both paths come from the environment.

foreach name {RHC_MASTERS_ODB RHC_MASTERS_OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "masters.tcl: $name is not set"
        exit 1
    }
}
set odb $::env(RHC_MASTERS_ODB)
set out $::env(RHC_MASTERS_OUT)

read_db $odb
set block [ord::get_db_block]
if {$block eq "NULL"} {
    puts stderr "masters.tcl: $odb holds no block"
    exit 1
}

set names {}
foreach inst [$block getInsts] {
    lappend names [[$inst getMaster] getName]
}

# The end line carries the instance count, so a cut-short file is told apart from a short list.
set file [open $out w]
foreach name [lsort -unique $names] {
    puts $file $name
}
puts $file "end [llength $names]"
close $file

# wuchop::kit -- the process kit: where it is, whether it is there, its model corners.
namespace eval ::wuchop::kit {
    # Kits wuchop knows how to drive.
    variable known {sky130A}
}

# require NAME -- the kit's folder $PDK_ROOT/NAME; a kit that is unknown or not installed
# raises "nokit: NAME" (error code NOKIT).
proc ::wuchop::kit::require {name} {
    variable known
    if {$name ni $known} {
        ::wuchop::util::die "nokit: $name (unknown kit; wuchop knows: [join $known {, }])" NOKIT
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::wuchop::util::die "nokit: $name (PDK_ROOT is not set)" NOKIT
    }
    set d [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory [file join $d libs.tech]]} {
        ::wuchop::util::die "nokit: $name (not installed: no $d/libs.tech)" NOKIT
    }
    return $d
}

# techfile NAME REL -- the path of REL under the kit's libs.tech, checked to exist.
proc ::wuchop::kit::techfile {name rel} {
    set p [file join [require $name] libs.tech $rel]
    if {![file exists $p]} { ::wuchop::util::die "nokit: $name (missing $p)" NOKIT }
    return $p
}

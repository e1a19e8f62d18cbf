# ============================================================================
# access.tcl : log the routed access points of the garc pins
# ============================================================================

# The router keeps each access point relative to the instance origin in the
# placed orientation, so it is turned back into the master's own frame here.
proc master_point {inst point} {
    set dbu    [[ord::get_db_tech] getDbUnitsPerMicron]
    set master [$inst getMaster]
    set width  [$master getWidth]
    set height [$master getHeight]
    lassign $point x y
    switch [$inst getOrient] {
        R0   { }
        MX   { set y [expr {$height - $y}] }
        MY   { set x [expr {$width - $x}] }
        R180 { set x [expr {$width - $x}]; set y [expr {$height - $y}] }
        default { error "access: [$inst getName] has orientation [$inst getOrient]" }
    }
    return [list [format %.3f [expr {double($x) / $dbu}]] [format %.3f [expr {double($y) / $dbu}]]]
}

# count each master pin's access points over the instances
set count [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match garc_* $master]} {
        continue
    }
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        # a clock pin takes CLOCK from its Liberty, and is reached like any signal
        if {[$mterm getSigType] ni {SIGNAL CLOCK} || [$iterm getNet] eq "NULL"} {
            continue
        }
        set points [$iterm getPrefAccessPoints]
        if {[llength $points] == 0} {
            set key [list $master [$mterm getName] none - -]
            dict incr count $key
        }
        foreach point $points {
            lassign [master_point $inst [$point getPoint]] x y
            set key [list $master [$mterm getName] [[$point getLayer] getName] $x $y]
            dict incr count $key
        }
    }
}

puts "garc access points: master pin layer x_um y_um instances"
foreach key [lsort [dict keys $count]] {
    puts "garc access point: $key [dict get $count $key]"
}
puts "garc access points: end"

# half: one transmission gate of a loop point; every even column of both
# devices is the input and every odd one the output, each column a metal2
# strip from its pads to a metal1 bus of its net between the two bands;
# gives the y of the nfet and pfet gate vias
proc adi::loop::half {half input output geometry} {
    lassign [dict get $geometry ring] x0 x1
    set x [dict get $geometry x]
    adi::ring ptap $half $x0 $x1
    adi::ring ntap $half $x0 $x1
    adi::device n_$half nmos $half $x
    adi::device p_$half pmos $half $x

    # buses 0.77 um from the n fingers and the p fingers, which keeps
    # M1.b to the gate vias on both sides and leaves 0.42 um between them
    set bands [adi::bands]
    set buses [dict create \
        $output [adi::mirror $half [expr {[lindex [dict get $bands nmos] 1] + 0.77}]] \
        $input [adi::mirror $half [expr {[lindex [dict get $bands pmos] 0] - 0.77}]]]

    # columns, each joined to its bus where its net has more than one
    set count [dict get $geometry columns]
    set shared [dict create $input [expr {($count + 1) / 2 > 1}] $output [expr {$count / 2 > 1}]]
    set reach [dict create $input {} $output {}]
    set strips {}
    for {set i 0} {$i < $count} {incr i} {
        set net [expr {$i % 2 ? $output : $input}]
        set ys {}
        set column ""
        foreach device [list n_$half p_$half] {
            set columns [adi::info $device columns]
            if {$i < [llength $columns]} {
                set column [lindex $columns $i]
                set pad [adi::info $device pad]
                adi::via $column $pad
                lappend ys $pad
            }
        }
        if {[dict get $shared $net]} {
            set bus [dict get $buses $net]
            adi::via $column $bus
            lappend ys $bus
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
        adi::route metal2 $column $y0 $y1
        dict lappend reach $net $column
        lappend strips [list $column $y0 $y1]
    }

    # buses
    dict for {net xs} $reach {
        if {[dict get $shared $net]} {
            adi::route metal1 [dict get $buses $net] [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}]
        }
    }

    # pins on the first strip of each net
    foreach net [list $input $output] strip [lrange $strips 0 1] {
        lassign $strip column y0 y1
        adi::pin $net metal2 [expr {$column - 0.10}] $y0 [expr {$column + 0.10}] $y1 \
            [expr {$net eq $input ? "input" : "output"}]
    }

    return [list [adi::gate n_$half [dict get $geometry c_track]] [adi::gate p_$half [dict get $geometry c_n_track]]]
}

# esw: an electroid switch drawn for any fitting record, the true rail in
# the lower half and the complement in the upper half
proc adi::loop::esw {name record} {
    set geometry [geometry [adi::record::fit $record]]
    adi::template $name [dict get $geometry width] $record
    lassign [half lower A Y $geometry] c_lower c_n_lower
    lassign [half upper A_N Y_N $geometry] c_upper c_n_upper

    # gate tracks through both halves
    foreach {pin track lower upper} [list C [dict get $geometry c_track] $c_lower $c_upper \
            C_N [dict get $geometry c_n_track] $c_n_lower $c_n_upper] {
        adi::pin $pin metal2 [expr {$track - 0.10}] [expr {min($lower, $upper) - 0.145}] \
            [expr {$track + 0.10}] [expr {max($lower, $upper) + 0.145}] input
    }
    adi::rails
    adi::ports {A A_N C C_N Y Y_N VDD VSS}
    return $geometry
}

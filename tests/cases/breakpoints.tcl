# the breakpoints without those at the given times, with others added
proc edit {breakpoints dropped added} {
    set kept [lmap point $breakpoints {
        if {[lindex $point 0] in $dropped} continue
        set point
    }]
    lsort -real -index 0 [concat $kept $added]
}

# a value between breakpoints, constant before the first and after the last
proc fraction {breakpoints time} {
    set previous [lindex $breakpoints 0]
    if {$time <= [lindex $previous 0]} {
        return [lindex $previous 1]
    }
    foreach point [lrange $breakpoints 1 end] {
        lassign $previous time0 value0
        lassign $point time1 value1
        if {$time <= $time1} {
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set previous $point
    }
    lindex $previous 1
}

# Test checks

set passed 0
set failed 0

# Record one check
proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

proc check_near {name value expected tolerance} {
    if {![string is double -strict $value]} {
        check $name 0 "(got '$value', expected $expected)"
        return
    }
    check $name [expr {abs($value - $expected) <= $tolerance}] \
            "(got $value, expected $expected +- $tolerance)"
}

proc check_equal {name value expected} {
    check $name [expr {$value eq $expected}] "(got '$value', expected '$expected')"
}

# Expect an error, and show its message
proc check_error {name script} {
    set code [catch {uplevel 1 $script} message]
    check $name [expr {$code == 1}] "(no error, returned '$message')"
    if {$code == 1} {
        puts "     $message"
    }
}

set passed 0
set failed 0

proc check {name condition detail} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass $name"
    } else {
        incr ::failed
        puts "FAIL $name: [uplevel 1 [list subst $detail]]"
    }
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc finish {suite} {
    puts "$suite: $::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

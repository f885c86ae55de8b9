package require Tcl 8.6

# reads the [[corner]] and [[spec]] tables of a configuration, key by key
proc read_config {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # an included file's tables come first, as signoff adds them up
    foreach line $lines {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set channel [open $included r]
            set lines [concat [split [read $channel] \n] $lines]
            close $channel
        }
    }

    set corners {}
    set rows {}
    set section ""
    set entry {}
    foreach line [concat $lines [list {[end]}]] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            switch -- $section {
                corner { lappend corners $entry }
                spec { lappend rows $entry }
            }
            set entry {}
            if {![regexp {^\[\[(\w+)\]\]$} $line -> section]} {
                set section ""
            }
            continue
        }
        if {$section ni {corner spec}} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*\[} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\{(.*)\}$} $value -> inner]} {
            foreach pair [split $inner ,] {
                if {![regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $pair -> name setting]} {
                    error "$path: cannot read '$line'"
                }
                dict set entry $name $setting
            }
            continue
        }
        dict set entry $key $value
    }

    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a row has no $key"
            }
        }
    }
    if {![llength $corners] || ![llength $rows]} {
        error "$path: no corners or no rows"
    }
    return [list $corners $rows]
}

# row,where,value,unit,netlist as signoff writes it
proc read_values {path corner_names row_names} {
    if {![file readable $path]} {
        error "no values at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    set samples {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: expected five fields"
        }
        lassign $fields row where value unit netlist

        # a mismatch sample counts at its corner, and the worst one is kept below
        set sample ""
        regexp {^(\S+) sample (\d+)$} $where -> where sample
        if {$row ni $row_names || $where ni $corner_names} {
            error "$path:$number: unknown row or corner '$row' '$where'"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: '$value' is not a number"
        }
        if {$sample eq "" && [dict exists $values $row $where]} {
            error "$path:$number: a second value of $row at $where"
        }
        dict lappend samples $row,$where [list $value $netlist]
        dict set values $row $where [list $value $netlist]
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return [list $values $samples]
}

# the sample nearest to a limit, or past it
proc worst_sample {row pairs} {
    set worst ""
    foreach pair $pairs {
        set value [lindex $pair 0]
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$worst eq "" || $margin < $least} {
            set worst $pair
            set least $margin
        }
    }
    return $worst
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

proc table_row {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append text "     - $cell\n"
    }
    return $text
}

proc write_page {table config values_path output} {
    lassign [read_config $config] corners rows
    set corner_names [lmap corner $corners {dict get $corner name}]
    set row_names [lmap row $rows {dict get $row name}]
    lassign [read_values $values_path $corner_names $row_names] values samples
    foreach row $rows {
        set name [dict get $row name]
        foreach where $corner_names {
            if {[dict exists $samples $name,$where] && [llength [dict get $samples $name,$where]] > 1} {
                dict set values $name $where [worst_sample $row [dict get $samples $name,$where]]
            }
        }
    }

    # every netlist kind that made a figure
    set kinds {}
    dict for {row by_corner} $values {
        dict for {where pair} $by_corner {
            set kind [lindex $pair 1]
            if {$kind ni $kinds} {
                lappend kinds $kind
            }
        }
    }

    if {$table eq "crossings"} {
        set page "Crossings\n=========\n\n"
        append page "The four corners of the specification's rows leave out some crossings of its ranges of supply, temperature and process. "
        append page "This page gives the short block benches at those crossings. "
        append page "It is generated by doc/crossings_table.tcl from the values that ``make crossings`` (``signoff run $config``) writes. "
        append page "Every figure comes from one such run on the [join $kinds {, }] netlists. "
        append page "The run's own report gives its verdict on each row. "
        append page "CI runs only the rows that failed at one of these crossings and were mended, at those crossings (``signoff run signoff/crossings.toml``). "
        append page "The slow and cold crossing (ss, 2.97 V, -20 C) is a corner of the specification's rows and is not repeated here.\n\n"
        set first Crossing
        set heading "Conditions\n----------\n\n"
    } else {
        set page "Characteristics\n---------------\n\n"
        append page "The tables below are generated by doc/crossings_table.tcl from the values that ``signoff run $config`` writes in the clean-clone run of ``.ci/run`` named in README.md. "
        append page "Every figure comes from that run, on the [join $kinds {, }] netlists, as the last column of the figures table says. "
        append page "Rows stated at typical alone have no value at the other corners, and rows run with mismatch samples give the worst sample.\n\n"
        set first Corner
        set heading ""
    }
    append page "$heading.. list-table::\n   :header-rows: 1\n\n"
    append page [table_row [list $first Process Passives VDDA VDDD Temperature]]
    foreach corner $corners {
        set passives {}
        foreach kind {res cap hbt} {
            lappend passives [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "typ"}]
        }
        if {[llength [lsort -unique $passives]] == 1} {
            set passives [lindex $passives 0]
        } else {
            set passives "res [lindex $passives 0], cap [lindex $passives 1], hbt [lindex $passives 2]"
        }
        set vddd [expr {[dict exists $corner vddd] ? "[dict get $corner vddd] V" : ""}]
        append page [table_row [list [dict get $corner name] [dict get $corner process] $passives \
            "[dict get $corner vdd] V" $vddd "[dict get $corner temp] C"]]
    }

    if {$table eq "crossings"} {
        append page "\nFigures\n-------\n\n"
    } else {
        append page "\n"
    }
    append page ".. list-table::\n   :header-rows: 1\n\n"
    append page [table_row [concat {Row Bench Limit} $corner_names {Netlist}]]
    foreach row $rows {
        set name [dict get $row name]
        set cells [list $name [lindex [split [dict get $row figure] .] 0] [limit_text $row]]
        set netlists {}
        foreach where $corner_names {
            if {[dict exists $values $name $where]} {
                lassign [dict get $values $name $where] value netlist
                lappend cells $value
                if {$netlist ni $netlists} {
                    lappend netlists $netlist
                }
            } else {
                lappend cells "no value"
            }
        }
        # A model row is judged on the model, whose parameters come from the block runs on the
        # netlists that signoff names, so the column says which it is.
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        if {[llength $netlists] && [string match "*on the model*" $about]} {
            set netlists [list "model, from [join $netlists {, }] block runs"]
        } elseif {[llength $netlists] && [string match "model *less the transistors*" $about]} {
            set netlists [list "model against [join $netlists {, }]"]
        }
        lappend cells [expr {[llength $netlists] ? [join $netlists {, }] : "none"}]
        append page [table_row $cells]
    }

    set channel [open $output w]
    puts -nonewline $channel $page
    close $channel
}

if {[llength $argv] != 4 || [lindex $argv 0] ni {crossings characteristics}} {
    puts stderr "usage: crossings_table.tcl crossings|characteristics CONFIGURATION VALUES_CSV OUTPUT_RST"
    exit 1
}
if {[catch {write_page {*}$argv} message]} {
    puts stderr "crossings_table: $message"
    exit 1
}

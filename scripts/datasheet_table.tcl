# Datasheet table of rows

# Usage: tclsh scripts/datasheet_table.tcl REPORT RUN OUTPUT [CONFIG ...]
# REPORT is the report.json of a whole signoff run of signoff/demi_droop.toml, RUN names that run
# in the text, and OUTPUT is the reStructuredText table that doc/datasheet.rst includes. The rows
# are read from the CONFIG files, by default the sign-off configuration and its limits.

package require json

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Source of each bench's figures
set sources {
    regulate   "extracted sense core"
    loadstep   "extracted sense core"
    release    "extracted sense core"
    wake       "extracted sense core"
    wakestep   "extracted sense core"
    wakehigh   "extracted sense core"
    lightload  "extracted sense core"
    psrr       "extracted sense core"
    quiescent  "extracted sense core"
    pdcurrent  "extracted sense core, controller as kit cells"
    startup    "extracted sense core"
    ccorange   "extracted sense core"
    senselag   "extracted sense core"
    vcopair    "extracted sense core"
    dff        "schematic"
    unitres    "schematic"
    model      "model, block figures from the extracted sense core"
    ctrl       "RTL in Verilator and Icarus"
    flow       "routed controller"
}

# Read the rows of a configuration: name, about, figure and stretch of every [[spec]]
proc rows_of {path} {
    set rows {}
    set current {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            if {[dict exists $current name]} {
                lappend rows $current
            }
            set current [expr {$table eq "spec" ? [dict create stretch false] : {}}]
            continue
        }
        if {$current eq {} || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {[dict exists $current name]} {
        lappend rows $current
    }
    return $rows
}

# Split an item's text into figure, limit and corner
proc split_text {text} {
    if {![regexp {^(\S+(?: \S+)?) \(([^)]*)\)(?: at ([^;,]+))?} $text -> figure limit corner]} {
        return {}
    }
    return [list $figure $limit [string trim $corner]]
}

proc cell {text} {
    return [string map {| /} $text]
}

if {[llength $argv] < 3} {
    fail "usage: tclsh scripts/datasheet_table.tcl REPORT RUN OUTPUT \[CONFIG ...\]"
}
lassign $argv report_path run output
set configs [lrange $argv 3 end]
if {$configs eq {}} {
    set configs {signoff/demi_droop.limits.toml signoff/demi_droop.toml}
}
if {[catch {json::json2dict [slurp $report_path]} report]} {
    fail "$report_path: $report"
}
foreach key {checks figures verdict} {
    if {![dict exists $report $key]} {
        fail "$report_path has no $key"
    }
}
set items [dict create]
foreach check {spec goals} {
    if {![dict exists $report checks $check items]} {
        fail "$report_path has no $check check"
    }
    foreach item [dict get $report checks $check items] {
        dict set items [dict get $item name] $item
    }
}

# One line for each row, in the order of the configurations
set lines {}
set rows {}
foreach config $configs {
    set rows [concat $rows [rows_of $config]]
}
if {$rows eq {}} {
    fail "no rows in $configs"
}
foreach row $rows {
    set name [dict get $row name]
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $sources $bench]} {
        fail "row $name: no source is known for bench $bench"
    }
    set source [dict get $sources $bench]
    if {[dict get $row stretch] eq "true"} {
        if {![dict exists $report figures spec.$name]} {
            puts "datasheet_table: row $name has no figure, listed as not run"
            lappend lines [list $name [dict get $row about] "reported" "" "" "not run" $source]
            continue
        }
        set value [dict get $report figures spec.$name]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set corner [expr {[dict exists $row corners] ? [string map {\[ "" \] "" \" ""} [dict get $row corners]] : "signoff's figure over tt, ss, ff"}]
        if {$bench eq "flow"} {
            set corner "fast library, at rest"
        }
        lappend lines [list $name [dict get $row about] "reported" "[format %.4g $value]$unit" $corner "reported" $source]
        continue
    }
    if {![dict exists $items $name]} {
        fail "row $name has no item in $report_path"
    }
    set item [dict get $items $name]
    set parts [split_text [dict get $item text]]
    if {$parts eq {}} {
        lappend lines [list $name [dict get $row about] "" [dict get $item text] "" "not run" $source]
        continue
    }
    lassign $parts figure limit corner
    if {[llength $figure] == 2} {
        append limit " [lindex $figure 1]"
    }
    switch -- $bench {
        flow {set corner "slow and fast libraries"}
        ctrl {set corner "logic"}
    }
    set status [expr {[dict get $item status] eq "pass" ? "met" : "missed"}]
    lappend lines [list $name [dict get $row about] $limit $figure $corner $status $source]
}

# Goals compare the model with the transistors
foreach name [lsort [dict keys $items]] {
    if {![string match model_droop_error_* $name]} {
        continue
    }
    set item [dict get $items $name]
    lassign [split_text [dict get $item text]] figure limit
    set status [expr {[dict get $item status] eq "pass" ? "met" : "missed"}]
    set corner [lindex [split $name _] end]
    lappend lines [list $name "Model droop against the transistor droop, relative" $limit $figure $corner $status "model against the extracted sense core"]
}

# Write the table as a list table
set handle [open $output w]
puts $handle ".. Generated by scripts/datasheet_table.tcl from the report.json of $run; do not edit."
puts $handle ""
puts $handle ".. list-table::"
puts $handle "   :header-rows: 1"
puts $handle "   :widths: 14 30 14 14 8 7 13"
puts $handle ""
puts $handle "   * - Row"
foreach heading {Requirement Limit Figure Corner Status Source} {
    puts $handle "     - $heading"
}
foreach line $lines {
    set first 1
    foreach field $line {
        puts $handle [expr {$first ? "   * - [cell $field]" : "     - [cell $field]"}]
        set first 0
    }
}
close $handle
puts "datasheet_table: wrote [llength $lines] rows to $output"

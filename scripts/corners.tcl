#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# corners.tcl: benches over a configuration's corners, tabled in runs/
# ----------------------------------------------------------------------------
#
#   tclsh scripts/corners.tcl ?-config FILE? ?-corners A,B? ?-samples N? ?-jobs N? ?-out DIR? ?-schematic? BENCH ...
#
# The corners are those of the configuration and the files it includes, or
# the ones named by -corners. For each bench it writes DIR/BENCH.md (one row
# for each corner or sample, one column for each figure, a last column with
# what failed, and the row lines that signoff printed) and DIR/BENCH.csv. A
# run that printed no figure, a line that can't be read, or a missing corner
# is written as a failure, never skipped. Exit code 0 when the tables were
# written, whatever the figures; 1 when signoff could not run; 2 on a usage
# error or a configuration without corners. With -schematic every drawn
# cell is simulated from its schematic (signoff sim --schematic). signoff
# keeps its runs in build/corners/ under DIR's path with its slashes made
# underscores, so two records made at once never share a folder.

namespace eval corners {}

# ---- configuration ----------------------------------------------------------

# A TOML value on one line, as a list of its strings: the first string, or
# each string of an array.
proc corners::strings {value} {
    if {[string index $value 0] eq "\["} {
        set value [lindex [split $value \]] 0]
        set pattern {"([^"]*)"|'([^']*)'}
        set found {}
        foreach {- double single} [regexp -all -inline $pattern $value] {
            lappend found [expr {$double ne "" ? $double : $single}]
        }
        return $found
    }
    if {[regexp {^"([^"]*)"} $value -> string] || [regexp {^'([^']*)'} $value -> string]} {
        return [list $string]
    }
    return {}
}

# The corners and rows of configuration PATH and of the files it includes
# (an include's first), paths taken from ROOT as signoff takes them. Returns
# a dict: corners, a list of names; rows, row name -> bench of its figure.
proc corners::config {path {root .} {visiting {}}} {
    set full [file normalize [file join $root $path]]
    if {$full in $visiting} {
        error "configuration $path includes itself"
    }
    if {![file readable $full]} {
        error "no configuration $path"
    }
    set f [open $full]
    set text [read $f]
    close $f

    # own tables
    set includes {}
    set corners {}
    set specs {}
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]} $line -> table]} {
            if {$table eq "corner"} { lappend corners "" }
            if {$table eq "spec"} { lappend specs {} }
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]} $line -> table]} continue
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key value]} continue
        set names [strings $value]
        if {$table eq "" && $key eq "include"} {
            if {[llength $names] == 0} {
                error "$path:$number: include is not a string or a list of strings"
            }
            lappend includes {*}$names
        } elseif {$table eq "corner" && $key eq "name"} {
            if {[llength $names] != 1} {
                error "$path:$number: a corner's name is not a string"
            }
            lset corners end [lindex $names 0]
        } elseif {$table eq "spec" && $key in {name figure} && [llength $names] == 1} {
            lset specs end [dict merge [lindex $specs end] [list $key [lindex $names 0]]]
        }
    }
    if {"" in $corners} {
        error "$path: a \[\[corner\]\] has no name"
    }

    # includes first
    set all {}
    set rows [dict create]
    foreach include $includes {
        set sub [config $include $root [linsert $visiting end $full]]
        lappend all {*}[dict get $sub corners]
        set rows [dict merge $rows [dict get $sub rows]]
    }
    lappend all {*}$corners
    foreach spec $specs {
        if {[dict exists $spec name] && [dict exists $spec figure]} {
            dict set rows [dict get $spec name] [lindex [split [dict get $spec figure] .] 0]
        }
    }
    foreach name $all {
        if {[llength [lsearch -all -exact $all $name]] > 1} {
            error "corner $name is named twice in $path and its includes"
        }
    }
    if {[llength $visiting] == 0 && [llength $all] == 0} {
        error "no \[\[corner\]\] in $path or its includes"
    }
    return [dict create corners $all rows $rows]
}

# ---- signoff's output --------------------------------------------------------

# Parse the output of `signoff sim`. Returns a dict: key "runs", a list of
# {bench label figures error} where figures is a dict name -> value and error
# is "" or the reason a run gave no figure; key "unread", lines that looked
# like a run's result but could not be read; key "rows", row name -> the
# line signoff printed for that row.
proc corners::parse {text} {
    set runs {}
    set unread {}
    set rows [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp {^row ([\w.-]+)} $line -> row]} {
            dict set rows $row $line
            continue
        }
        if {[regexp {^(Not a sign-off|Schematic|note:)} $line]} continue
        if {![regexp {^(\S+) ([^:]+): (.*)$} $line -> bench label rest]} {
            continue
        }
        # mismatch runs are summed up on one line; each sample's log has them
        if {[regexp {^(\S+) mismatch$} $label -> corner] && [regexp {=} $rest]} {
            set names {}
            foreach {- name} [regexp -all -inline {(?:^|, )([A-Za-z_]\w*)=} $rest] {
                lappend names $name
            }
            lappend runs [list $bench $corner $names "" samples]
            continue
        }
        if {[regexp {^(ngspice|error|failed|cannot|no value)} [string tolower $rest]] ||
            ![regexp {=} $rest]} {
            lappend runs [list $bench $label {} $rest]
            continue
        }
        set figures [dict create]
        set ok 1
        # signoff shortens a long line ("... and 2 more"): the run's log has all
        if {[regexp {^(.*) and \d+ more$} $rest -> head]} {
            set rest $head
            set truncated 1
        } else {
            set truncated 0
        }
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $pair -> name value] ||
                ![string is double -strict $value]} {
                set ok 0
                break
            }
            dict set figures $name $value
        }
        if {$ok && $truncated} {
            lappend runs [list $bench $label $figures "" truncated]
        } elseif {$ok} {
            lappend runs [list $bench $label $figures ""]
        } else {
            lappend unread $line
        }
    }
    return [dict create runs $runs unread $unread rows $rows]
}

# The runs of a mismatch line, one for each sample, from the samples' logs
# under DIR/BENCH/CORNER_sample_N (labelled "CORNER sample N"). No sample
# folder, or a log that lacks a figure the line summed up, is a failure.
proc corners::samples {run dir} {
    lassign $run bench corner names
    set folders [glob -nocomplain -type d [file join $dir $bench ${corner}_sample_*]]
    set numbered {}
    foreach folder $folders {
        if {[regexp {_sample_(\d+)$} $folder -> n]} { lappend numbered [list $n $folder] }
    }
    if {![llength $numbered]} {
        return [list [list $bench "$corner mismatch" {} "no sample logs under [file join $dir $bench]"]]
    }
    set runs {}
    foreach pair [lsort -integer -index 0 $numbered] {
        lassign $pair n folder
        set label "$corner sample $n"
        if {[catch {runfigures $folder} found]} {
            lappend runs [list $bench $label {} $found]
            continue
        }
        lassign $found figures logs
        set lost {}
        foreach name $names {
            if {![dict exists $figures $name]} { lappend lost $name }
        }
        if {[llength $lost]} {
            lappend runs [list $bench $label {} "log [join $logs {, }] lacks figures: $lost"]
        } else {
            lappend runs [list $bench $label $figures ""]
        }
    }
    return $runs
}

# The figures a run's log printed ("name = number" lines, what follows the
# number ignored, as a measure's "at= ..."), in order; a name printed twice
# keeps its last value.
proc corners::logfigures {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] &&
            [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The figures of one run folder: its deck's run.log or its command's
# command.log, and then the post.log of a deck's post script, whose figures
# signoff prints on the same line. Returns the figures and the logs read, or
# an error when the folder holds neither run.log nor command.log.
proc corners::runfigures {folder} {
    set logs {}
    foreach name {run.log command.log} {
        if {[file readable [file join $folder $name]]} {
            lappend logs [file join $folder $name]
            break
        }
    }
    if {![llength $logs]} { error "no log in $folder" }
    if {[file readable [file join $folder post.log]]} {
        lappend logs [file join $folder post.log]
    }
    set figures [dict create]
    foreach log $logs {
        set figures [dict merge $figures [logfigures $log]]
    }
    return [list $figures $logs]
}

# Runs whose printed line was shortened take their figures from their logs
# under DIR/BENCH/LABEL (spaces and the = of a row's `at` in LABEL as _, as
# signoff names the folder "typ_bw_1" for "typ bw=1"): run.log and post.log
# for a deck, command.log for a command bench. A log that is missing or
# holds fewer figures than were printed turns the run into a failure.
proc corners::complete {parsed dir} {
    set runs {}
    foreach run [dict get $parsed runs] {
        if {[lindex $run 4] eq "samples"} {
            lappend runs {*}[samples $run $dir]
            continue
        }
        if {[lindex $run 4] eq "truncated"} {
            lassign $run bench label figures
            set folder [file join $dir $bench [string map {" " _ "=" _} $label]]
            if {[catch {runfigures $folder} found]} {
                set run [list $bench $label {} "figures cut short and $found"]
            } else {
                lassign $found all logs
                set lost {}
                foreach name [dict keys $figures] {
                    if {![dict exists $all $name]} { lappend lost $name }
                }
                if {[llength $lost]} {
                    set run [list $bench $label {} "logs [join $logs {, }] lack printed figures: $lost"]
                } else {
                    set run [list $bench $label $all ""]
                }
            }
        }
        lappend runs $run
    }
    dict set parsed runs $runs
    return $parsed
}

# The table of one bench, as Markdown rows. Every expected corner appears;
# one with no run is marked missing. OWNERS maps the configuration's rows to
# their benches; the lines signoff printed for this bench's rows follow.
proc corners::table {bench parsed expected {owners {}}} {
    set runs [lsearch -all -inline -index 0 [dict get $parsed runs] $bench]
    set names {}
    foreach run $runs {
        foreach name [dict keys [lindex $run 2]] {
            if {$name ni $names} { lappend names $name }
        }
    }
    set rows {}
    lappend rows "| run | [join $names { | }] | failure |"
    lappend rows "|[string repeat ---| [expr {[llength $names] + 2}]]"
    set seen {}
    foreach run $runs {
        lassign $run - label figures error
        lappend seen [lindex $label 0]
        set cells {}
        foreach name $names {
            lappend cells [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
        }
        if {$error eq "" && [dict size $figures] == 0} { set error "no figure printed" }
        lappend rows "| $label | [join $cells { | }] | $error |"
    }
    foreach corner $expected {
        if {$corner ni $seen} {
            lappend rows "| $corner | [join [lrepeat [llength $names] -] { | }] | missing: no run reported |"
        }
    }
    foreach line [dict get $parsed unread] {
        if {[string match "$bench *" $line]} {
            lappend rows "| unread | [join [lrepeat [llength $names] -] { | }] | line not read: [string map {| /} $line] |"
        }
    }
    set printed {}
    dict for {row line} [dict get $parsed rows] {
        if {[dict exists $owners $row] && [dict get $owners $row] eq $bench} {
            lappend printed "    $line"
        }
    }
    if {[llength $printed]} {
        lappend rows "" "The rows on this bench, as signoff printed them:" "" {*}$printed
    }
    return $rows
}

# The CSV of one bench: run,figure,value,failure.
proc corners::csv {bench parsed} {
    set lines [list "run,figure,value,failure"]
    foreach run [lsearch -all -inline -index 0 [dict get $parsed runs] $bench] {
        lassign $run - label figures error
        if {$error ne "" || [dict size $figures] == 0} {
            lappend lines "$label,,,\"[string map {\" '} [expr {$error eq "" ? "no figure printed" : $error}]]\""
            continue
        }
        dict for {name value} $figures {
            lappend lines "$label,$name,$value,"
        }
    }
    return $lines
}

proc corners::write {path header lines} {
    set f [open $path w]
    puts $f $header
    puts $f [join $lines \n]
    close $f
}

# ---- the run ------------------------------------------------------------------
proc corners::command {config benches corners samples jobs schematic {out runs}} {
    set folder [file join build corners [string map {/ _} [string trim $out /]]]
    set cmd [list signoff sim $config {*}$benches --corner [join $corners ,] --samples $samples -j $jobs --out $folder]
    if {$schematic} {
        lappend cmd --schematic
    }
    return $cmd
}

proc corners::main {argv} {
    set usage "usage: corners.tcl ?-config FILE? ?-corners A,B? ?-samples N? ?-jobs N? ?-out DIR? ?-schematic? BENCH ?BENCH ...?"
    set config signoff/britia.toml
    set chosen {}
    set samples 0
    set jobs 2
    set out runs
    set schematic 0
    set benches {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -config  { set config [lindex $argv [incr i]] }
            -corners { set chosen [split [lindex $argv [incr i]] ,] }
            -samples { set samples [lindex $argv [incr i]] }
            -jobs    { set jobs [lindex $argv [incr i]] }
            -out     { set out [lindex $argv [incr i]] }
            -schematic { set schematic 1 }
            default  { lappend benches $a }
        }
    }
    if {[llength $benches] == 0} {
        puts stderr $usage
        return 2
    }
    if {![string is integer -strict $samples] || $samples < 0} {
        puts stderr "corners.tcl: -samples takes a count, not '$samples'"
        return 2
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "corners.tcl: -jobs takes a count of at least 1, not '$jobs'"
        return 2
    }

    # corners of the configuration
    if {[catch {config $config} known]} {
        puts stderr "corners.tcl: $known"
        return 2
    }
    set corners [dict get $known corners]
    if {[llength $chosen]} {
        foreach corner $chosen {
            if {$corner ni $corners} {
                puts stderr "corners.tcl: no corner $corner in $config (it has [join $corners {, }])"
                return 2
            }
        }
        set corners $chosen
    }

    set cmd [command $config $benches $corners $samples $jobs $schematic $out]
    if {[catch {exec {*}$cmd 2>@1} text opts]} {
        # signoff sim exits non-zero on a configuration it can't read; a bench
        # that fails still prints its line, which is recorded below
        set reported 0
        foreach bench $benches {
            foreach line [split $text \n] {
                if {[string match "$bench *: *" $line]} { set reported 1 }
            }
        }
        if {!$reported} {
            puts stderr "corners.tcl: signoff could not run: $text"
            return 1
        }
    }
    set parsed [parse $text]
    if {![regexp -line {runs in (\S+)\s*$} $text -> dir]} { set dir "" }
    set parsed [complete $parsed $dir]

    # tables
    file mkdir $out
    set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set command "tclsh scripts/corners.tcl [join $argv { }]"
    foreach bench $benches {
        set header "# $bench over the corners\n\nMade by `$command` on $stamp, which ran `[join $cmd { }]`.\nGenerated file; failures are recorded, not dropped.\n"
        set expected [expr {$samples == 0 ? $corners : {}}]
        write [file join $out $bench.md] $header [table $bench $parsed $expected [dict get $known rows]]
        write [file join $out $bench.csv] "# made by $command on $stamp: [join $cmd { }]" [csv $bench $parsed]
        puts "corners.tcl: wrote [file join $out $bench.md]"
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "corners.tcl"} {
    exit [corners::main $argv]
}

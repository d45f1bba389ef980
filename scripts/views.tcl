#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# views.tcl: each row on the schematics beside the extraction
# ----------------------------------------------------------------------------
#
#   tclsh scripts/views.tcl ?-out FILE? EXTRACTED SCHEMATIC ?EXTRACTED SCHEMATIC ...?
#
# Reads the row lines that signoff printed into the tables of
# scripts/corners.tcl, in pairs of folders (the extracted run and the
# schematic run of the same benches), and writes one table with each row's
# worst value and range in both views. A row line that can't be read, or a
# row found in one view and not the other, fails the script; nothing is
# dropped. Default: runs runs/schematic runs/mismatch runs/schematic/mismatch
# runs/cells runs/cells/schematic into runs/views.md.

namespace eval views {}

# ---- reading ------------------------------------------------------------------

# One row line: a dict name, verdict, value, unit, limit, where, count, low,
# high; for a row that signoff could not measure, name, verdict "not
# measured" and its reason. An error when LINE is not a row line as signoff
# prints it.
proc views::row {line} {
    if {[regexp {^\s*row (\S+), not measured: (.+)$} $line -> name reason]} {
        return [dict create name $name verdict "not measured" reason [string trim $reason]]
    }
    set pattern {^\s*row (\S+), (met|missed)(?: on the [^:]+)?: (\S+) ?([^(]*?) \(([^)]*)\) at ([^;]+); (\d+) values? from (\S+) to ([^,\s]+)}
    if {![regexp $pattern $line -> name verdict value unit limit where count low high]} {
        error "not a row line: $line"
    }
    foreach number [list $value $low $high] {
        if {![string is double -strict $number]} {
            error "not a number in: $line"
        }
    }
    return [dict create name $name verdict $verdict value $value unit [string trim $unit] \
        limit $limit where [string trim $where] count $count low $low high $high]
}

# Every row line of the tables in FOLDER: name -> row dict. A row printed by
# two tables must say the same.
proc views::folder {folder} {
    set files [lsort [glob -nocomplain -directory $folder *.md]]
    if {![llength $files]} {
        error "no tables in $folder"
    }
    set rows [dict create]
    foreach path $files {
        set f [open $path]
        set text [read $f]
        close $f
        foreach line [split $text \n] {
            if {![regexp {^\s*row \S+, } $line]} {
                continue
            }
            set row [row $line]
            set name [dict get $row name]
            if {[dict exists $rows $name] && [dict get $rows $name] ne $row} {
                error "row $name differs between the tables of $folder"
            }
            dict set rows $name $row
        }
    }
    return $rows
}

# ---- the table ------------------------------------------------------------------

proc views::cell {row} {
    if {[dict get $row verdict] eq "not measured"} {
        return "not measured: [dict get $row reason]"
    }
    set text "[dict get $row value] ([dict get $row where])"
    if {[dict get $row verdict] eq "missed"} {
        append text ", missed"
    }
    return $text
}

proc views::range {row} {
    if {[dict get $row verdict] eq "not measured"} {
        return -
    }
    return "[dict get $row low] to [dict get $row high]"
}

# Lines of the table for pairs {extracted schematic} of row dicts. A row
# that an earlier pair holds is left to it.
proc views::table {pairs} {
    set lines [list \
        "| row | limit | schematic, worst (where) | extracted, worst (where) | schematic range | extracted range |" \
        "|---|---|---|---|---|---|"]
    set seen {}
    foreach {extracted schematic} $pairs {
        foreach name [lsort [dict keys $extracted]] {
            if {![dict exists $schematic $name]} {
                error "row $name has no schematic run"
            }
        }
        foreach name [lsort [dict keys $schematic]] {
            if {![dict exists $extracted $name]} {
                error "row $name has no extracted run"
            }
            if {$name in $seen} {
                continue
            }
            lappend seen $name
            set s [dict get $schematic $name]
            set e [dict get $extracted $name]
            set limit -
            foreach view [list $e $s] {
                if {[dict exists $view limit]} {
                    set unit [dict get $view unit]
                    set limit "[dict get $view limit][expr {$unit eq {} ? {} : " $unit"}]"
                    break
                }
            }
            lappend lines "| $name | $limit | [cell $s] | [cell $e] | [range $s] | [range $e] |"
        }
    }
    return $lines
}

proc views::main {argv} {
    set out runs/views.md
    set folders {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-out"} {
            set out [lindex $argv [incr i]]
        } else {
            lappend folders $a
        }
    }
    if {![llength $folders]} {
        set folders {runs runs/schematic runs/mismatch runs/schematic/mismatch runs/cells runs/cells/schematic}
    }
    if {[llength $folders] % 2} {
        puts stderr "usage: views.tcl ?-out FILE? EXTRACTED SCHEMATIC ?EXTRACTED SCHEMATIC ...?"
        return 2
    }
    if {[catch {
        set pairs {}
        set sources {}
        foreach {extracted schematic} $folders {
            lappend pairs [folder $extracted] [folder $schematic]
            foreach dir [list $extracted $schematic] {
                foreach path [lsort [glob -directory $dir *.md]] {
                    set f [open $path]
                    set text [read $f]
                    close $f
                    if {![regexp -line {^\s*row \S+, } $text]} {
                        continue
                    }
                    if {[regexp {on (\d{4}-\d\d-\d\d \d\d:\d\d UTC)} $text -> stamp]} {
                        dict lappend sources "$dir, $stamp" [file rootname [file tail $path]]
                    }
                }
            }
        }
        set lines [table $pairs]
    } message]} {
        puts stderr "views.tcl: $message"
        return 1
    }
    set header [list "# Rows on the schematics and on the extractions" "" \
        "Made by `tclsh scripts/views.tcl [join $argv { }]` from the row lines that signoff printed into these tables:" ""]
    dict for {source benches} $sources {
        lappend header "- $source: [join $benches {, }]"
    }
    lappend header "" "Generated file." ""
    set f [open $out w]
    puts $f [join [concat $header $lines] \n]
    close $f
    puts "views.tcl: wrote $out"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "views.tcl"} {
    exit [views::main $argv]
}

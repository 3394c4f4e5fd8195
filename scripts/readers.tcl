# ------------------------------------------------------------------------------
# readers.tcl  signoff TOML and values.csv readers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval readers {}

# Returns the tables named table of a signoff TOML file ("" for the keys
# above the first table) as a list of dicts that hold the keys named in keys.
# A string is given unquoted, an array as a list of its items, and a bare
# word (number, boolean) or an inline table as written. A named key whose
# value has none of these forms raises an error, so that no key is passed by
# unseen. Keys that are not named, and other tables, are passed by.
proc readers::toml_tables {path table keys} {
    set tables {}
    set current {}
    set inside [expr {$table eq ""}]
    set number 0
    foreach line [concat [split [measure::read_text $path file] "\n"] {[[end]]}] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$name eq $table}]
            set current {}
            continue
        }
        if {!$inside || ![regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(.*)$} $line -> key text]} {
            continue
        }
        if {$key ni $keys} {
            continue
        }
        if {[catch {readers::toml_value $text} value]} {
            error "readers: $path line $number: $value"
        }
        dict set current $key $value
    }
    return $tables
}

# Value of one TOML key from the text after its equals sign.
proc readers::toml_value {text} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^\[([^\]#]*)\]\s*(#.*)?$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {[regexp {^"([^"\\]*)"$} $item -> word]} {
                lappend items $word
            } elseif {[string is double -strict $item]} {
                lappend items $item
            } else {
                error "unread array item '$item'"
            }
        }
        return $items
    }
    if {[regexp {^(\{[^\}#]*\})\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([^\s"#\[\{]+)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    error "unread value '$text'"
}

# The [[spec]] tables of a signoff TOML file, as readers::toml_tables gives them.
proc readers::spec_tables {path keys} {
    return [readers::toml_tables $path spec $keys]
}

# Rows of the values.csv that signoff leaves beside table.md, as a list of
# dicts with the keys row, where, value, unit and netlist. Every value must be
# a plain number, and a row may hold one value at each place only.
proc readers::read_values {path} {
    set lines [split [string trim [measure::read_text $path values]] "\n"]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "readers: $path does not start with the header of values.csv"
    }
    set records {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {readers::csv_fields $line} fields] || [llength $fields] != 5} {
            error "readers: $path line $number is garbled: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "readers: $path line $number has no row or place: $line"
        }
        # Tcl takes nan and inf as doubles, so the form is checked as well
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "readers: $path line $number holds '$value', not a number"
        }
        if {[dict exists $seen $row $where]} {
            error "readers: $path holds $row at $where twice"
        }
        dict set seen $row $where 1
        lappend records [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $records
}

# Fields of one CSV line, where a quoted field may hold commas and doubled
# quotes.
proc readers::csv_fields {line} {
    set fields {}
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields $field
        } else {
            error "unbalanced quote in '$line'"
        }
        if {$separator eq ""} {
            return $fields
        }
        set line $rest
    }
}

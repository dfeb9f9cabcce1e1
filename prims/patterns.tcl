# Unit patterns
namespace eval krab {}

# Letter of branch i
proc krab::letter {i} { return [format %c [expr {65 + $i}]] }

# Name branches in a message
proc krab::branches {letters} {
    if {[llength $letters] == 1} { return "branch $letters" }
    return "branches [join [lrange $letters 0 end-1] {, }] and [lindex $letters end]"
}

# Spread each branch evenly over one row
proc krab::interleave {counts} {
    set keys {}
    set i 0
    foreach count $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend keys [list [expr {($k + 0.5) / double($count)}] $i]
        }
        incr i
    }

    # Sort by place, ties in branch order
    set row ""
    foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        append row [krab::letter [lindex $key 1]]
    }
    return $row
}

# Centre a block of units
# The search is bounded by the caller's count of steps, not by time, so it ends alike on every
# machine. It returns "bound" when the steps run out and "" when no block exists.
proc krab::centre_block {sizes steps_name} {
    upvar 1 $steps_name steps
    set n [llength $sizes]
    set total [tcl::mathop::+ {*}$sizes]
    set m [expr {($total - 1) / 2}]

    # Order the branches tried at each place
    set prefer [krab::interleave $sizes]
    set choices {}
    for {set p 0} {$p < $total} {incr p} {
        set first [expr {[scan [string index $prefer $p] %c] - 65}]
        set order [list $first]
        for {set i 0} {$i < $n} {incr i} { if {$i != $first} { lappend order $i } }
        lappend choices $order
    }

    # Search place by place, from the left
    set left $sizes
    set sums [lrepeat $n 0]
    set placed {}
    set tried [list 0]
    set p 0
    while {$p < $total} {
        set k [lindex $tried $p]
        if {$k >= $n} {
            # Step back
            if {$p == 0} { return "" }
            set tried [lrange $tried 0 end-1]
            incr p -1
            set i [lindex $placed end]
            set placed [lrange $placed 0 end-1]
            lset left $i [expr {[lindex $left $i] + 1}]
            lset sums $i [expr {[lindex $sums $i] - ($p - $m)}]
            lset tried $p [expr {[lindex $tried $p] + 1}]
            continue
        }
        set i [lindex $choices $p $k]
        if {[lindex $left $i] == 0} {
            lset tried $p [expr {$k + 1}]
            continue
        }
        if {[incr steps -1] < 0} { return bound }

        # Place a unit, then check each branch can still centre
        lset left $i [expr {[lindex $left $i] - 1}]
        lset sums $i [expr {[lindex $sums $i] + $p - $m}]
        set fits 1
        foreach r $left sum $sums {
            set low  [expr {$r * ($p + 1 - $m) + $r * ($r - 1) / 2}]
            set high [expr {$r * ($total - $r - $m) + $r * ($r - 1) / 2}]
            if {-$sum < $low || -$sum > $high} { set fits 0; break }
        }
        if {$fits} {
            lappend placed $i
            lappend tried 0
            incr p
        } else {
            lset left $i [expr {[lindex $left $i] + 1}]
            lset sums $i [expr {[lindex $sums $i] - ($p - $m)}]
            lset tried $p [expr {$k + 1}]
        }
    }
    return [join [lmap i $placed {krab::letter $i}] ""]
}

# Block sizes of a given total
# Each branch gives its odd unit and whole pairs. The sizes that move the least share of the
# branches out of the interleave come first.
proc krab::block_sizes {counts total steps_name} {
    upvar 1 $steps_name steps

    # List sizes branch by branch
    set found {{}}
    foreach count $counts {
        set next {}
        foreach sizes $found {
            set used [tcl::mathop::+ 0 {*}$sizes]
            for {set size [expr {$count % 2}]} {$size <= $count && $used + $size <= $total} {incr size 2} {
                if {[incr steps -1] < 0} { return bound }
                lappend next [concat $sizes $size]
            }
        }
        set found $next
    }

    # Keep those of the total, least share first
    set keyed {}
    foreach sizes $found {
        if {[tcl::mathop::+ 0 {*}$sizes] != $total} continue
        if {[llength [lsearch -all -exact $sizes 1]] > 1} continue
        set share 0.0
        foreach size $sizes count $counts { set share [expr {$share + double($size) / $count}] }
        lappend keyed [list $share $sizes]
    }
    return [lmap key [lsort -real -index 0 $keyed] {lindex $key 1}]
}

# One centred row for three or more odd branches
# The rest of each branch stays a palindrome around the smallest central block that centres it.
proc krab::centroid_row {counts steps} {
    set odd 0
    foreach count $counts { incr odd [expr {$count % 2}] }
    set all [tcl::mathop::+ {*}$counts]
    for {set total $odd} {$total <= $all} {incr total 2} {
        set candidates [krab::block_sizes $counts $total steps]
        if {$candidates eq "bound"} { return "" }
        foreach sizes $candidates {
            set block [krab::centre_block $sizes steps]
            if {$block eq "bound"} { return "" }
            if {$block eq ""} continue

            # Wrap the block in the palindrome
            set half {}
            foreach count $counts size $sizes { lappend half [expr {($count - $size) / 2}] }
            set half_row [krab::interleave $half]
            return "$half_row$block[string reverse $half_row]"
        }
    }
    return ""
}

# Remedy of a centroid refusal
# Every refusal has an odd count, so -units is odd and at most 15, and the next -units up is
# even and gives even counts, which always centre. One row is offered where its rules and the search allow,
# and the interdigitated pattern last, as it is not common-centroid.
proc krab::centroid_remedy {counts rows units steps} {
    set remedies {}

    # Try one row
    if {$rows == 2 && ![catch {krab::pattern_rows centroid $counts 1 $units $steps}]} {
        lappend remedies "-rows 1"
    }

    # Take the next even -units
    set even_units [expr {$units + 1}]
    set even_counts [lmap count $counts {expr {$count / $units * $even_units}}]
    lappend remedies "-units $even_units (unit counts [join $even_counts {, }])"

    # Fall back to interdigitated
    if {$rows == 2} {
        lappend remedies "-pattern interdigitated -rows 1 (not common-centroid)"
    } else {
        lappend remedies "-pattern interdigitated (not common-centroid)"
    }
    return "Each of these gives a pattern: [join $remedies {; }]."
}

# Rows of letters for a pattern
# UNITS is the -units that the counts were made with, which a refusal's remedy names. The search
# for a centroid row stops after the given steps.
proc krab::pattern_rows {pattern counts rows {units 1} {steps 200000}} {
    set n [llength $counts]
    switch -- $pattern {
        interdigitated {
            if {$rows != 1} { error "option -rows: an interdigitated pattern has one row" }
            return [list [krab::interleave $counts]]
        }
        centroid {
            # Halve each branch
            set odd {}
            set single {}
            set half {}
            set i 0
            foreach c $counts {
                if {$c % 2} { lappend odd [krab::letter $i] }
                if {$c == 1} { lappend single [krab::letter $i] }
                lappend half [expr {$c / 2}]
                incr i
            }
            set given "unit counts [join $counts {, }] (from -ratio and -units)"

            # Mirror the half row in two rows
            # A branch centred between the rows has as many units in each, so its count is even.
            if {$rows == 2} {
                if {[llength $odd]} {
                    error "option -pattern: a common-centroid pattern in two rows (-rows 2) needs an even unit count in every branch, as a branch is centred between the rows only with as many units in each. No such pattern exists for $given, where [krab::branches $odd] [expr {[llength $odd] > 1 ? {are} : {is}}] odd. [krab::centroid_remedy $counts $rows $units $steps]"
                }
                set first_row [krab::interleave $half]
                return [list $first_row [string reverse $first_row]]
            }

            # Check the one-row rules
            # A branch of odd count is centred only in a row of odd length, and a single unit only on the centre.
            if {[llength $odd] % 2 == 0 && [llength $odd]} {
                error "option -pattern: a common-centroid row needs an odd number of branches of odd unit count, or none, as a branch of odd count is centred only in a row of odd length. No such row exists for $given, where [krab::branches $odd] are odd. [krab::centroid_remedy $counts $rows $units $steps]"
            }
            if {[llength $single] > 1} {
                error "option -pattern: a common-centroid row allows at most one branch of a single unit, as that unit must sit on the centre. No such row exists for $given, where [krab::branches $single] have one unit. [krab::centroid_remedy $counts $rows $units $steps]"
            }

            # Make one palindrome row
            # The one branch with an odd count sits at the centre.
            if {[llength $odd] < 2} {
                set half_row [krab::interleave $half]
                return [list "$half_row[lindex $odd 0][string reverse $half_row]"]
            }

            # Search a centred row
            set row [krab::centroid_row $counts $steps]
            if {$row eq ""} {
                error "option -pattern: no centred common-centroid row was found within the bound of $steps search steps for $given. [krab::centroid_remedy $counts $rows $units $steps]"
            }
            return [list $row]
        }
        default {
            # Check explicit rows
            if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
                error "option -pattern: '$pattern' is not interdigitated, centroid or rows of letters such as ABBA/BAAB"
            }
            set letter_rows [split $pattern /]
            set length [string length [lindex $letter_rows 0]]
            foreach r $letter_rows {
                if {[string length $r] != $length} { error "option -pattern: the rows of '$pattern' differ in length" }
            }
            for {set i 0} {$i < $n} {incr i} {
                set have [regexp -all [krab::letter $i] $pattern]
                if {$have != [lindex $counts $i]} {
                    error "option -pattern: '$pattern' has $have units of branch [krab::letter $i], the ratio asks for [lindex $counts $i]"
                }
            }
            if {[regexp -all {[A-Z]} $pattern] != [tcl::mathop::+ {*}$counts]} {
                error "option -pattern: '$pattern' has letters of no branch (the branches are A to [krab::letter [expr {$n - 1}]])"
            }
            return $letter_rows
        }
    }
}

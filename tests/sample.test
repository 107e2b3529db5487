package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify sample.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] otter-sample-[pid]]
file delete -force $scratch
file mkdir $scratch

proc accept {point} {}

proc refuse_net {point} {
    if {[dict get $point net] eq "m9_line_7"} {
        error "unknown net \"m9_line_7\""
    }
}

proc parse {text {check accept}} {
    return [::verify::sample::parse list.ci $text step $check]
}

# option

test sample-option "ci and full, with the other arguments kept in order" -body {
    list [::verify::sample::option {-class shielded -sample ci}] [::verify::sample::option {-sample full}]
} -result {{ci {-class shielded}} {full {}}}

test sample-option-bad "a missing, empty, unknown or repeated sample fails" -body {
    lmap arguments {{} {-sample} {-sample half} {-sample ci -sample ci}} {
        catch {::verify::sample::option $arguments} message
        set message
    }
} -result {{-sample ci or -sample full is missing} {-sample needs ci or full} {-sample "half" is not ci or full} {-sample is given twice}}

# reading a list

test sample-parse "points with comments, full-run points marked, line numbers kept" -body {
    lmap point [parse "# fixed\ntt_025C_1v80 m1_line_20\n\nworst tt_025C_1v80 tree_comb   # full run\n"] {
        list [dict get $point corner] [dict get $point net] [dict get $point worst] [dict get $point line]
    }
} -result {{tt_025C_1v80 m1_line_20 0 2} {tt_025C_1v80 tree_comb 1 4}}

test sample-parse-fields "a line with a field too few or too many fails with its file and line" -body {
    lmap text {"tt_025C_1v80" "tt_025C_1v80 m1_line_20 rise" "worst tt_025C_1v80"} {
        catch {parse "# x\n$text\n"} message
        set message
    }
} -result {{list.ci:2: 1 fields, not the 2 of step (corner net)} {list.ci:2: 3 fields, not the 2 of step (corner net)}\
    {list.ci:2: 1 fields, not the 2 of step (corner net)}}

test sample-parse-duplicate "a point listed twice fails, whatever its spacing or mark" -body {
    lmap text {"tt m1_line_20\ntt m1_line_20" "tt m1_line_20\ntt   m1_line_20" "tt m1_line_20\nworst tt m1_line_20"} {
        catch {parse $text} message
        set message
    }
} -result {{list.ci:2: the point of line 1 again} {list.ci:2: the point of line 1 again} {list.ci:2: the point of line 1 again}}

test sample-parse-check "the bench's check of a field fails with the file and line" -body {
    parse "tt m1_line_20\ntt m9_line_7\n" refuse_net
} -returnCodes error -result {list.ci:2: unknown net "m9_line_7"}

test sample-parse-empty "a list of comments only, or an empty one, fails" -body {
    lmap text {"" "# nothing\n\n"} {
        catch {parse $text} message
        set message
    }
} -result {{list.ci: no point} {list.ci: no point}}

test sample-parse-garbled "a line that is not a list of words fails" -body {
    parse "tt \{m1_line_20\n"
} -returnCodes error -result "list.ci:1: \"tt \{m1_line_20\" is not a list of words"

test sample-parse-worst-limit "four full-run points at a corner pass, a fifth fails; another corner counts apart" -body {
    set four [join [lmap net {a b c d} {string cat "worst tt $net"}] \n]
    list [llength [parse "$four\nworst ss e\n"]] [catch {parse "$four\nworst tt e\n"} message] $message
} -result {5 1 {list.ci:5: more than 4 full-run points at tt}}

test sample-corner "a corner of the project's lib/ or tables/ passes; an unknown or garbled one fails" -body {
    lmap corner {tt_025C_1v80 ss_100C_1v60 nokit_corner {tt 025}} {
        catch {::verify::sample::check_corner $root $corner} message
        set message
    }
} -result {{} {} {unknown corner "nokit_corner"} {unknown corner "tt 025"}}

test sample-missing "a missing list fails" -body {
    ::verify::sample::read_list [file join $scratch none.ci] step accept
} -returnCodes error -match glob -result {*none.ci: no such file}

test sample-at "the points of one corner, in the list's order" -body {
    lmap point [::verify::sample::at [parse "tt a\nss b\ntt c\n"] tt] {dict get $point net}
} -result {a c}

# the worst point of a full run joins the list

test sample-add "a newer worst joins a list with room, after the others" -body {
    ::verify::sample::add_worst "tt a\nworst tt b  # old\n" step {tt c} "run 2"
} -result [list "tt a\nworst tt b  # old\nworst tt c  # run 2\n" 1]

test sample-add-full "a newer worst replaces the oldest of its corner at four, not another corner's" -body {
    set text "tt a\nworst ss z\nworst tt b\nworst tt c\nworst tt d\nworst tt e\n"
    ::verify::sample::add_worst $text step {tt f} "run 5"
} -result [list "tt a\nworst ss z\nworst tt c\nworst tt d\nworst tt e\nworst tt f  # run 5\n" 1]

test sample-add-listed "a worst that the list holds already, fixed or from a run, leaves it as it is" -body {
    set text "tt a\nworst tt  b\n"
    list [::verify::sample::add_worst $text step {tt a} x] [::verify::sample::add_worst $text step {tt b} x]
} -result [list [list "tt a\nworst tt  b\n" 0] [list "tt a\nworst tt  b\n" 0]]

test sample-add-fields "a worst point with the wrong fields fails" -body {
    ::verify::sample::add_worst "tt a\n" step {tt a rise} x
} -returnCodes error -result {worst point "tt a rise" has 3 fields, not the 2 of step}

# the bench logs of a full run

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

test sample-logged "the worst point of a full run's log" -body {
    write [file join $scratch good.log] "# sample full: every point\n# worst point for the CI list: tt tree_comb\nelmore_ratio = 0.7\n"
    ::verify::sample::logged_worst [file join $scratch good.log] step
} -result {tt tree_comb}

test sample-logged-bad "a log of a CI run, or with no, two or garbled worst lines, fails" -body {
    set worst "# worst point for the CI list:"
    lmap {name text} [list ci "# sample ci: 3 points\n$worst tt a\n" none "# sample full: every point\n" \
            two "# sample full: every point\n$worst tt a\n$worst tt b\n" fields "# sample full: every point\n$worst tt\n"] {
        write [file join $scratch $name.log] $text
        catch {::verify::sample::logged_worst [file join $scratch $name.log] step} message
        string map [list $scratch/ ""] $message
    }
} -result {{ci.log: not a full run} {none.log: 0 lines name the worst point for the CI list, not one}\
    {two.log: 2 lines name the worst point for the CI list, not one} {fields.log: worst point "tt" does not have the fields of step}}

test sample-update "each bench's worst point at each corner joins its list" -body {
    set project [file join $scratch project]
    set folder [file join $scratch signoff]
    foreach {bench words} {wave {cell A - rise last first} stage {nand2_4 m1_line_20 0 rise}
            shielded {nand2_4 shielded_line 1 fall} step {tree_comb}} {
        write [file join $project verify sample $bench.ci] "tt [join $words { }]\n"
        foreach corner {tt ss} {
            write [file join $folder spec $bench $corner command.log] \
                "# sample full: every point\n# worst point for the CI list: $corner [join $words { }]\n"
        }
    }
    list [::verify::sample::update $folder "full run x" $project] \
        [string trim [::verify::read_text [file join $project verify sample step.ci]]]
} -result [list {{wave ss cell A - rise last first: added} {wave tt cell A - rise last first: listed already}\
    {stage ss nand2_4 m1_line_20 0 rise: added} {stage tt nand2_4 m1_line_20 0 rise: listed already}\
    {shielded ss nand2_4 shielded_line 1 fall: added} {shielded tt nand2_4 shielded_line 1 fall: listed already}\
    {step ss tree_comb: added} {step tt tree_comb: listed already}} "tt tree_comb\nworst ss tree_comb  # full run x"]

test sample-update-missing "a bench without a log fails" -body {
    ::verify::sample::update [file join $scratch nothing] x [file join $scratch project]
} -returnCodes error -match glob -result {*nothing/spec/wave: no bench log}

file delete -force $scratch
cleanupTests

# Sign-off verdict

source [file join [file dirname [info script]] lib.tcl]
source tests/verdict.tcl

step "judging verdict lines"
foreach {name line expected} {
    pass_line {SIGNOFF PASS primitives (signed off): 6 passed} 1
    open_line {SIGNOFF OPEN pixel (not signed off): 1 passed; open: spec} 1
    fail_line {SIGNOFF FAIL primitives (not signed off): 2 passed; failed: lvs} 0
    error_line {SIGNOFF ERROR pixel: the configuration can't be read} 0
    partial_line {SIGNOFF PARTIAL primitives: --only left checks out} 0
    empty_line {} 0
    garbled_line {Traceback (most recent call last):} 0
    bare_pass {SIGNOFF PASS} 0
    indented_pass { SIGNOFF PASS primitives} 0
} {
    check verdict_$name [expr {[verdict_lets_run_go_on $line] == $expected}] "'$line' gave the wrong answer"
}

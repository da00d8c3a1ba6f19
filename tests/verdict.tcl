# Sign-off verdict

# Only PASS and OPEN let the run go on, and OPEN is not signed off
proc verdict_lets_run_go_on {line} {
    return [regexp {^SIGNOFF (PASS|OPEN) \S} $line]
}

# Verdict procedures shared by the checks that count their failures in ::failures

proc pass {name detail} {
    puts "ok   $name: $detail"
}

proc fail {name detail} {
    global failures
    puts "FAIL $name: $detail"
    incr failures
}

# The script must raise an error whose message holds the given words
proc expect_error {name script words} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string first $words $message] >= 0} {
            pass $name "refused ($message)"
        } else {
            fail $name "refused for another reason: $message"
        }
    } else {
        fail $name "accepted"
    }
}

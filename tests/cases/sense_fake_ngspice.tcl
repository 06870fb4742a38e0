# Stand-in for ngspice in pipe mode: echoes 'echo' arguments, answers 'value'
# with a measure line, 'fail' with an error line and 'die' by ending the process
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    puts "ngspice -> $line"
    switch -glob -- $line {
        "echo *" { puts [string range $line 5 end] }
        "value *" { puts "[lindex $line 1]              =  [lindex $line 2]" }
        "fail" { puts "Error: measure  out_v  find(AT) : out of interval" }
        "toosmall" { puts "doAnalyses: TRAN:  Timestep too small; trouble with node \"bl\"" }
        "die" { exit 0 }
        "quit" { exit 0 }
    }
}

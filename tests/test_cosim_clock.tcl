package require tcltest 2.5
namespace import -force ::tcltest::*

# Builds the clock filter's testbench once and runs it on one edge pattern
proc clock_rises {pattern} {
    set build [file join $::project build tests]
    file mkdir $build
    set image [file join $build cosim_clock_tb.vvp]
    exec iverilog -g2012 -o $image [file join $::project benches cosim cosim_clock.sv] \
        [file join $::project tests cases cosim_clock_tb.sv]
    set text [exec vvp -n $image +pattern=$pattern]
    if {![regexp -line {^rises = ([0-9]+)$} $text -> rises]} {
        error "no edge count in: $text"
    }
    return $rises
}

test clock-clean "ten clean cycles pass ten rising edges" -body {
    clock_rises clean
} -result 10

test clock-repeated "a rising edge handed over twice counts once" -body {
    clock_rises repeated
} -result 10

test clock-bounce "a low of 5 ps inside a high phase is no edge" -body {
    clock_rises bounce
} -result 10

cleanupTests

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project benches model.tcl]
source [file join $::project benches calibration_yield.tcl]

proc model_case {name} {
    file join $::project tests cases $name
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) < $tolerance}
}

# Runs the model alone on a parameter file; returns the output, or the error with its text
proc model_check {parameters} {
    set dir [::tcltest::makeDirectory model_check]
    set image [file join $dir check.vvp]
    exec iverilog -g2012 -o $image [file join $::project model meisa.sv] [model_case model_check_tb.sv]
    exec vvp -n $image +meisa_params=$parameters 2>@1
}

# path segments

test path-segments "clock to wordline from the slower second read, wordline to sae from the first" -body {
    set path [model::path [waves::read [model_case model_read_first_slower.txt]] {25e-9 v(wl2) 35e-9 v(wl3)}]
    list [near [dict get $path t_clk_wl] 0.60 1e-3] [near [dict get $path t_wl_sae] 0.50 1e-3]
} -result {1 1}

test path-sae-early "sae no later than the wordline fails" -body {
    model::path [waves::read [model_case model_read_first_slower.txt]] {25e-9 v(sae) 35e-9 v(wl3)}
} -returnCodes error -match glob -result "sae rises 0.000 ns before v(sae)"

test path-no-wordline "a wordline that never rises in the read fails" -body {
    model::path [waves::read [model_case model_read_first_slower.txt]] {25e-9 v(wl3) 35e-9 v(wl3)}
} -returnCodes error -match glob -result "no rise*"

test path-missing-vector "a missing vector fails" -body {
    model::path [waves::read [model_case model_column_reads.txt]] {25e-9 v(wl2) 35e-9 v(wl3)}
} -returnCodes error -match glob -result "no vector v(clk)*"

test path-garbled "a garbled waveform file fails" -body {
    model::path [waves::read [model_case waves_garbled.txt]] {25e-9 v(wl2) 35e-9 v(wl3)}
} -returnCodes error -match glob -result "*"

# column split and resolve

test column-rate-resolve "smaller rate from the read of a 0, larger resolve from the read of a 1" -body {
    set column [model::column [waves::read [model_case model_column_reads.txt]] {14e-9 0 v(wl0) 24e-9 1 v(wl1)}]
    list [near [dict get $column split_rate_mv_per_ns] 200.0 1.0] [near [dict get $column t_sae_out] 0.25 1e-3]
} -result {1 1}

test column-rate-order "the rate is the smaller whichever read gives it" -body {
    set column [model::column [waves::read [model_case model_column_reads.txt]] {24e-9 1 v(wl1) 14e-9 0 v(wl0)}]
    near [dict get $column split_rate_mv_per_ns] 200.0 1.0
} -result 1

test column-swapped-bitlines "bitlines swapped reverse the split and fail" -body {
    model::column [waves::read [model_case model_column_swapped.txt]] {14e-9 0 v(wl0) 24e-9 1 v(wl1)}
} -returnCodes error -match glob -result "*split reversed*"

test column-wrong-bit "a read given the wrong bit fails" -body {
    model::column [waves::read [model_case model_column_reads.txt]] {14e-9 1 v(wl0) 24e-9 1 v(wl1)}
} -returnCodes error -match glob -result "*split reversed*"

test column-missing-dout "a waveform file without dout fails" -body {
    model::column [waves::read [model_case waves_text.txt]] {14e-9 0 v(wl0)}
} -returnCodes error -match glob -result "*"

# clock to dout

test access-first-slower "the slower read is the first" -body {
    near [model::access [waves::read [model_case model_read_first_slower.txt]] {25e-9 fall 35e-9 rise}] 1.20 1e-3
} -result 1

test access-second-slower "the slower read is the second" -body {
    near [model::access [waves::read [model_case model_read_second_slower.txt]] {25e-9 fall 35e-9 rise}] 1.30 1e-3
} -result 1

test access-wrong-edge "dout expected to rise where it falls fails" -body {
    model::access [waves::read [model_case model_read_first_slower.txt]] {25e-9 rise 35e-9 rise}
} -returnCodes error -match glob -result "no rise*"

# trim

test trim-step "step and untrimmed from codes 15 and 16" -body {
    set trim [model::trim 1.0 2.8]
    list [near [dict get $trim step_mv] 1.8] [near [dict get $trim untrimmed_mv] 1.9]
} -result {1 1}

test trim-negative "a negative pair gives a negative untrimmed offset" -body {
    set trim [model::trim -6.0 -3.0]
    list [near [dict get $trim step_mv] 3.0] [near [dict get $trim untrimmed_mv] -4.5]
} -result {1 1}

test trim-reversed "a code that favours bl as it rises fails" -body {
    model::trim 2.8 1.0
} -returnCodes error -match glob -result "code 16 lowers the threshold*"

test trim-garbled "a threshold that is no number fails" -body {
    model::trim 1.0 nan
} -returnCodes error -match glob -result "threshold 'nan' is no number"

# parameter file

test parameters-read "the sample file reads back" -body {
    set parameters [model::read_parameters [model_case model_params_typical.txt]]
    list [dict get $parameters t_wl_sae] [dict get $parameters untrimmed_mv_6] [dict size $parameters]
} -result {0.50 -8.1 13}

test parameters-round-trip "written text reads back with its values" -body {
    set dir [::tcltest::makeDirectory model_params]
    set path [file join $dir round.txt]
    set parameters [model::read_parameters [model_case model_params_typical.txt]]
    set out [open $path w]
    puts -nonewline $out [model::parameter_text $parameters "round trip"]
    close $out
    expr {[dict get [model::read_parameters $path] step_mv] == 1.8}
} -result 1

test parameters-garbled "a value with a stray letter fails" -body {
    model::read_parameters [model_case model_params_garbled.txt]
} -returnCodes error -match glob -result "*line 6 is not 'name value'*"

test parameters-missing "a missing parameter fails" -body {
    model::read_parameters [model_case model_params_missing.txt]
} -returnCodes error -match glob -result "*lacks untrimmed_mv_6"

test parameters-no-file "a missing file fails" -body {
    model::read_parameters [model_case model_params_none.txt]
} -returnCodes error -match glob -result "no parameter file*"

test parameters-text-missing "text without every parameter fails" -body {
    model::parameter_text [dict create t_clk_wl 0.5] "short"
} -returnCodes error -match glob -result "no value for t_wl_sae"

# Icarus output and the error

test icarus-access "the access time of a bench whose reads are right" -body {
    model::icarus "model_reads = 3\nmodel_reads_ok = 3\nmodel_access_ns = 1.2500\n"
} -result 1.2500

test icarus-wrong-read "a wrong read fails" -body {
    model::icarus "model_reads = 3\nmodel_reads_ok = 2\nmodel_access_ns = 1.2500\n"
} -returnCodes error -match glob -result "the model read 2 of 3*"

test icarus-fatal "a fatal message fails" -body {
    model::icarus "FATAL: meisa_model: no +meisa_params=FILE\nmodel_reads = 3\nmodel_reads_ok = 3\nmodel_access_ns = 1.25\n"
} -returnCodes error -match glob -result "the model bench failed*"

test icarus-missing "output without the access time fails" -body {
    model::icarus "model_reads = 3\nmodel_reads_ok = 3\n"
} -returnCodes error -match glob -result "no value of model_access_ns*"

test error-both-sides "the error is the size of the difference, over the transistor time" -body {
    list [near [model::error_pct 2.2 2.0] 10.0] [near [model::error_pct 1.8 2.0] 10.0] [near [model::error_pct 2.0 1.6] 25.0]
} -result {1 1 1}

test error-no-transistor "a zero transistor time fails" -body {
    model::error_pct 2.0 0
} -returnCodes error -match glob -result "no access times*"

# the model alone in Icarus

test model-read-delay "dout changes the sum of the three delays after the edge, with the word written" -body {
    set text [model_check [model_case model_params_typical.txt]]
    list [near [sim::value $text dout_delay_ns] 1.25 1e-3] [regexp -line {^dout = a5$} $text]
} -result {1 1}

test model-offset-beyond-split "a column whose offset exceeds the split reads its 1 as 0" -body {
    set text [model_check [model_case model_params_wrong_column.txt]]
    regexp -line {^dout = 85$} $text
} -result 1

test model-garbled "a garbled parameter stops the model" -body {
    model_check [model_case model_params_garbled.txt]
} -returnCodes error -match glob -result "*FATAL*line 6*"

test model-missing "a missing parameter stops the model" -body {
    model_check [model_case model_params_missing.txt]
} -returnCodes error -match glob -result "*FATAL*lacks untrimmed_mv_6*"

test model-no-file "a missing parameter file stops the model" -body {
    model_check [model_case model_params_none.txt]
} -returnCodes error -match glob -result "*FATAL*cannot open*"

test read-bench-access "the model read bench times the read at the sum of the delays, all reads right" -body {
    set dir [::tcltest::makeDirectory model_read_bench]
    near [model::icarus [model::icarus_run $dir [model_case model_params_typical.txt]]] 1.25 1e-3
} -result 1

test read-bench-wrong-column "a column beyond the trim's reach makes the read bench fail" -body {
    set dir [::tcltest::makeDirectory model_read_bench]
    model::icarus [model::icarus_run $dir [model_case model_params_wrong_column.txt]]
} -returnCodes error -match glob -result "the model read * of 3*"

# calibration yield

test yield-normal "seeded draws have the asked mean and sigma" -body {
    expr {srand(7)}
    set values [yield::normal 20000 4.0 2.0]
    set mean [expr {[tcl::mathop::+ {*}$values] / 20000.0}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    list [llength $values] [near $mean 4.0 0.1] [near [expr {sqrt($square / 20000.0)}] 2.0 0.1]
} -result {20000 1 1}

test yield-summary "largest residual of either sign and the share of end codes" -body {
    set text "column 0 code 16 residual_mv -0.5000\ncolumn 1 code 0 residual_mv 9.2500\ncolumn 2 code 31 residual_mv -1.2500\ncolumn 3 code 7 residual_mv -2.0000\n"
    set summary [yield::summary $text 4 2.0]
    list [dict get $summary largest_residual_mv] [dict get $summary largest_residual_steps] [dict get $summary end_code_pct]
} -result {9.25 4.625 50.0}

test yield-summary-negative "a negative residual that is the largest counts by its size" -body {
    dict get [yield::summary "column 0 code 3 residual_mv -3.5\ncolumn 1 code 4 residual_mv 1.0\n" 2 1.0] largest_residual_mv
} -result 3.5

test yield-summary-missing "a column that is not reported fails" -body {
    yield::summary "column 0 code 16 residual_mv -0.5\n" 2 2.0
} -returnCodes error -match glob -result "1 of 2 columns reported"

test yield-summary-twice "a column reported twice fails" -body {
    yield::summary "column 0 code 16 residual_mv -0.5\ncolumn 0 code 16 residual_mv -0.5\n" 2 2.0
} -returnCodes error -match glob -result "column 0 reported twice"

test yield-summary-garbled "a garbled residual fails" -body {
    yield::summary "column 0 code 16 residual_mv -0.5x\ncolumn 1 code 2 residual_mv 1\n" 2 2.0
} -returnCodes error -match glob -result "garbled result*"

cleanupTests

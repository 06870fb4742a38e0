package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join $::project tests deck_case.tcl]

# Write of 1 over 0: wl3 at 16.0 ns, vr last at 16.6 ns. Write of 0 over 1: wl2 at 26.0 ns, q last
# at 26.4 ns. Read of edge 4: wordline 1.3 ns after the clock, sae 1.8 ns, dout 2.6 ns, bl at
# 0.6 V. Read of edge 5: 1.2, 1.6 and 2.4 ns, blb at 0.5 V, blb 50 mV down 80 ps after the wordline.
set timing_nominal {
    t_wl_w1 16.0n t_q_w1 16.3n t_qn_w1 16.2n t_vl_w1 16.4n t_vr_w1 16.6n
    t_wl_w0 26.0n t_q_w0 26.4n t_qn_w0 26.3n t_vl_w0 26.2n t_vr_w0 26.1n
    d_wl0 1.3n d_sae0 1.8n d_out0 2.6n level0 0.6
    d_wl1 1.2n d_sae1 1.6n d_out1 2.4n level1 0.5 t_split 56.28n
    bump_w3 0 bump_w6 0
}

# Run the bench's measurements on the known waveforms, return the log text
proc timing_measure {changes {case timing_waves.sp}} {
    return [deck_case::measure timing.sp $::timing_nominal $changes $case]
}

proc timing_figures {log names} {
    return [deck_case::figures $log $names %.3f]
}

test timing-write "write time is the later of both directions, to the last of four nodes" -body {
    timing_figures [timing_measure {}] {write1_ns write0_ns write_ns}
} -result {0.600 0.400 0.600}

test timing-write-order "the worse write is found in either direction, whichever node is last" -body {
    set log [timing_measure {t_vr_w1 16.1n t_vl_w1 16.2n t_q_w0 26.1n t_vr_w0 26.7n}]
    timing_figures $log {write1_ns write0_ns write_ns}
} -result {0.300 0.700 0.700}

test timing-read "each segment of the access is taken at the worse read" -body {
    timing_figures [timing_measure {}] {clock_to_wl_ns wl_to_sae_ns sae_to_out_ns access_ns}
} -result {1.300 0.500 0.800 2.600}

test timing-read-order "the worse read is found in either order" -body {
    set log [timing_measure {d_wl0 1.1n d_sae0 1.5n d_out0 2.2n d_wl1 1.4n d_sae1 2.0n d_out1 2.9n}]
    timing_figures $log {clock_to_wl_ns wl_to_sae_ns sae_to_out_ns access_ns}
} -result {1.400 0.600 0.900 2.900}

test timing-split "the split at sae is the smaller of both reads, in the sense of the data" -body {
    list [timing_figures [timing_measure {}] {split_at_sae_mv read_ns}] \
        [timing_figures [timing_measure {level0 0.9 level1 0.3}] {split_at_sae_mv}]
} -result {{600.000 0.080} 300.000}

test timing-stray-wordline "a stray wordline is caught in any access, the accessed row is not" -body {
    list [timing_figures [timing_measure {}] {previous_wl_v}] \
        [timing_figures [timing_measure {bump_w3 0.3 bump_w6 0.2}] {previous_wl_v}] \
        [timing_figures [timing_measure {bump_w3 0.2 bump_w6 0.3}] {previous_wl_v}]
} -result {0.000 0.300 0.300}

test timing-no-write "a node that never switches gives no write time" -body {
    set log [timing_measure {t_vl_w0 70n}]
    sim::value $log write_ns
} -returnCodes error -match glob -result "no value of write_ns*"

test timing-no-read "a read whose dout never changes gives no access time" -body {
    set log [timing_measure {d_out1 20n}]
    sim::value $log access_ns
} -returnCodes error -match glob -result "no value of access_ns*"

cleanupTests

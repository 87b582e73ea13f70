# ==========================================================================
# equations.test  checks the design equations against hand calculations
# ==========================================================================
package require tcltest 2.5

namespace eval ::equations::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    lappend ::auto_path [file join [file dirname $here] lib]
    package require trumirror::equations

    # The kit's mismatch parameters, as its model file lists them
    variable nmos [list delvto 0.0039 factuo 0.005  dw 4e-9 dl 2e-9]
    variable pmos [list delvto 0.0022 factuo 0.0033 dw 4e-9 dl 2e-9]
}

# ---------------------------------------------------------------- helpers

# Numbers match when each lies within one part in 1e9 of its hand value.
proc ::equations::test::close {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach hand $expected value $actual {
        if {![string is double -strict $value] || abs($value - $hand) > 1e-9 * abs($hand)} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch close ::equations::test::close

# ---------------------------------------------------------------- loading error

namespace eval ::equations::test {
    test equations-1.1 {loading error is gout over gin} -body {
        equations::loading_error 2e-9 1e-6
    } -match close -result 2e-3

    test equations-1.2 {loading error with its arguments exchanged} -body {
        equations::loading_error 1e-6 2e-9
    } -match close -result 500.0

    test equations-1.3 {a zero output conductance fails} -body {
        equations::loading_error 0 1e-6
    } -returnCodes error -result {gout must be positive, got 0}

    test equations-1.4 {a negative input conductance fails} -body {
        equations::loading_error 2e-9 -1e-6
    } -returnCodes error -result {gin must be positive, got -1e-6}

    test equations-1.5 {a conductance that is no number fails} -body {
        equations::loading_error 2e-9 1uS
    } -returnCodes error -result {gin is not a number: '1uS'}
}

# ---------------------------------------------------------------- regulated cascode

namespace eval ::equations::test {
    # 1 Meg x (100 uS x 100 k) x 50 = 500 Meg
    test equations-2.1 {regulated output resistance with an amplifier gain} -body {
        equations::regulated_rout 1e6 1e-4 1e5 50
    } -match close -result 5e8

    # 1 Meg x (100 uS x 100 k) x (200 uS x 200 k) = 400 Meg
    test equations-2.2 {regulated output resistance with a single regulating device} -body {
        equations::regulated_rout_single 1e6 1e-4 1e5 2e-4 2e5
    } -match close -result 4e8

    test equations-2.3 {a zero amplifier gain fails} -body {
        equations::regulated_rout 1e6 1e-4 1e5 0
    } -returnCodes error -result {gain must be positive, got 0}

    test equations-2.4 {a negative regulating gm fails} -body {
        equations::regulated_rout_single 1e6 1e-4 1e5 -2e-4 2e5
    } -returnCodes error -result {gm4 must be positive, got -2e-4}

    test equations-2.5 {an rds that is no number fails} -body {
        equations::regulated_rout_single 1e6 1e-4 1e5 2e-4 200k
    } -returnCodes error -result {rds4 is not a number: '200k'}

    test equations-2.6 {a negative rds of the memory device fails} -body {
        equations::regulated_rout -1e6 1e-4 1e5 50
    } -returnCodes error -result {rds2 must be positive, got -1e6}
}

# ---------------------------------------------------------------- feedthrough

namespace eval ::equations::test {
    # 300 uA/V2 x 2 / 0.5 x 0.1 V = 120 uS
    test equations-3.1 {gm of a linear-region device} -body {
        equations::linear_gm 300e-6 2 0.5 0.1
    } -match close -result 1.2e-4

    # 300 uA/V2 x 0.5 / 2 x 0.1 V = 7.5 uS
    test equations-3.2 {gm of a linear-region device with W and L exchanged} -body {
        equations::linear_gm 300e-6 0.5 2 0.1
    } -match close -result 7.5e-6

    # 120 uS x 10 mV = 1.2 uA
    test equations-3.3 {feedthrough current of a rising gate step} -body {
        equations::feedthrough_current 300e-6 2 0.5 0.1 0.01
    } -match close -result 1.2e-6

    test equations-3.4 {feedthrough current follows the sign of the step} -body {
        equations::feedthrough_current 300e-6 2 0.5 0.1 -0.01
    } -match close -result -1.2e-6

    test equations-3.5 {a zero drain voltage fails} -body {
        equations::linear_gm 300e-6 2 0.5 0
    } -returnCodes error -result {vds must be positive, got 0}

    test equations-3.6 {a negative length fails} -body {
        equations::feedthrough_current 300e-6 2 -0.5 0.1 0.01
    } -returnCodes error -result {l must be positive, got -0.5}

    test equations-3.7 {a step that is no number fails} -body {
        equations::feedthrough_current 300e-6 2 0.5 0.1 10mV
    } -returnCodes error -result {step is not a number: '10mV'}
}

# ---------------------------------------------------------------- attenuator

namespace eval ::equations::test {
    # 100 mV x 1 pF / (1 pF + 3 pF) = 25 mV
    test equations-4.1 {attenuated gate step} -body {
        equations::attenuated_step 0.1 1e-12 3e-12
    } -match close -result 0.025

    # 100 mV x 3 pF / (3 pF + 1 pF) = 75 mV
    test equations-4.2 {attenuated gate step with C2 and Cgs1 exchanged} -body {
        equations::attenuated_step 0.1 3e-12 1e-12
    } -match close -result 0.075

    test equations-4.3 {a falling step stays falling} -body {
        equations::attenuated_step -0.1 1e-12 3e-12
    } -match close -result -0.025

    test equations-4.4 {a zero Cgs1 fails} -body {
        equations::attenuated_step 0.1 1e-12 0
    } -returnCodes error -result {cgs1 must be positive, got 0}

    test equations-4.5 {a C2 that is no number fails} -body {
        equations::attenuated_step 0.1 1p 3e-12
    } -returnCodes error -result {c2 is not a number: '1p'}
}

# ---------------------------------------------------------------- mismatch

namespace eval ::equations::test {
    test equations-5.1 {the kit's NMOS mismatch parameters} -body {
        equations::mismatch_parameters nmos
    } -result $nmos

    test equations-5.2 {the kit's PMOS mismatch parameters} -body {
        equations::mismatch_parameters pmos
    } -result $pmos

    test equations-5.3 {a device type other than nmos or pmos fails} -body {
        equations::mismatch_parameters npn
    } -returnCodes error -result {device type 'npn' is not nmos or pmos}

    # gm/id 10, W 1 um, L 4 um, 2 in series, so W L n = 8 um2:
    #   threshold  10 x 3.9 mV / sqrt(8)  squared  1.90125e-4
    #   mobility   0.005 / sqrt(8)        squared  3.125e-6
    #   width      4 nm / (1 um sqrt(2))  squared  8e-6
    #   length     2 nm / (4 um sqrt(2))  squared  1.25e-7
    # sum 2.01375e-4, root 1.41906307e-2
    test equations-5.4 {relative current sigma of an NMOS stack} -body {
        equations::current_sigma 10 1 4 2 $nmos
    } -match close -result [expr {sqrt(2.01375e-4)}]

    # W 4 um and L 1 um give width 5e-7 and length 2e-6 squared:
    #   1.90125e-4 + 3.125e-6 + 5e-7 + 2e-6 = 1.9575e-4
    test equations-5.5 {relative current sigma with W and L exchanged} -body {
        equations::current_sigma 10 4 1 2 $nmos
    } -match close -result [expr {sqrt(1.9575e-4)}]

    # gm/id 20, W 2 um, L 2 um, one device, so W L n = 4 um2:
    #   threshold  20 x 2.2 mV / 2  squared  4.84e-4
    #   mobility   0.0033 / 2       squared  2.7225e-6
    #   width      4 nm / 2 um      squared  4e-6
    #   length     2 nm / 2 um      squared  1e-6
    # sum 4.917225e-4
    test equations-5.6 {relative current sigma of a single PMOS from the kit file} -body {
        equations::current_sigma 20 2 2 1 [equations::mismatch_parameters pmos]
    } -match close -result [expr {sqrt(4.917225e-4)}]

    test equations-5.7 {a missing mismatch parameter fails} -body {
        equations::current_sigma 10 1 4 2 [dict remove $nmos dl]
    } -returnCodes error -result {mismatch parameter dl is missing}

    test equations-5.8 {a zero gm/id fails} -body {
        equations::current_sigma 0 1 4 2 $nmos
    } -returnCodes error -result {gm_over_id must be positive, got 0}

    test equations-5.9 {a segment count that is no number fails} -body {
        equations::current_sigma 10 1 4 two $nmos
    } -returnCodes error -result {segments is not a number: 'two'}
}

# ---------------------------------------------------------------- cleanup

namespace eval ::equations::test {
    cleanupTests
}

# ==========================================================================
# equations.tcl  design equations of the switched-current cells
# ==========================================================================
package provide trumirror::equations 1.0

namespace eval equations {}

proc equations::positive {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    if {$value <= 0} {
        error "$name must be positive, got $value"
    }
    return $value
}

# ---------------------------------------------------------------- loading error
# e_load = gout / gin between a driving stage and the next
proc equations::loading_error {gout gin} {
    positive gout $gout
    positive gin $gin
    return [expr {double($gout) / $gin}]
}

# ---------------------------------------------------------------- regulated cascode
# rout = rds2 (gm6 rds6)(gm4 rds4); a regulating amplifier of gain A_reg takes
# the place of gm4 rds4.
proc equations::regulated_rout {rds2 gm6 rds6 gain} {
    foreach name {rds2 gm6 rds6 gain} {
        positive $name [set $name]
    }
    return [expr {double($rds2) * $gm6 * $rds6 * $gain}]
}

proc equations::regulated_rout_single {rds2 gm6 rds6 gm4 rds4} {
    positive gm4 $gm4
    positive rds4 $rds4
    return [regulated_rout $rds2 $gm6 $rds6 [expr {double($gm4) * $rds4}]]
}

# ---------------------------------------------------------------- feedthrough
# di = gm dv, with gm = K' (W/L) Vds of a linear-region memory transistor.
# The sign of di follows the gate step dv.
proc equations::linear_gm {kprime w l vds} {
    foreach name {kprime w l vds} {
        positive $name [set $name]
    }
    return [expr {double($kprime) * $w / $l * $vds}]
}

proc equations::feedthrough_current {kprime w l vds step} {
    if {![string is double -strict $step]} {
        error "step is not a number: '$step'"
    }
    return [expr {[linear_gm $kprime $w $l $vds] * $step}]
}

# ---------------------------------------------------------------- attenuator
# dv1 = dv C2 / (C2 + Cgs1)
proc equations::attenuated_step {step c2 cgs1} {
    if {![string is double -strict $step]} {
        error "step is not a number: '$step'"
    }
    positive c2 $c2
    positive cgs1 $cgs1
    return [expr {double($step) * $c2 / ($c2 + $cgs1)}]
}

# ---------------------------------------------------------------- mismatch
# Relative sigma of the drain current of a stack of equal devices in series,
# from the kit's mismatch parameters. The kit varies vth by delvto/sqrt(W L)
# and mobility by factuo/sqrt(W L) for each device, and W and L of each device
# by fixed amounts. The stack averages them as one device of its whole length.
# Sizes are in um, and the four terms are independent.
proc equations::current_sigma {gm_over_id w l segments parameters} {
    foreach name {gm_over_id w l segments} {
        positive $name [set $name]
    }
    foreach key {delvto factuo dw dl} {
        if {![dict exists $parameters $key]} {
            error "mismatch parameter $key is missing"
        }
    }
    set area [expr {double($w) * $l * $segments}]
    set threshold [expr {$gm_over_id * [dict get $parameters delvto] / sqrt($area)}]
    set mobility  [expr {[dict get $parameters factuo] / sqrt($area)}]
    set width     [expr {[dict get $parameters dw] * 1e6 / ($w * sqrt($segments))}]
    set length    [expr {[dict get $parameters dl] * 1e6 / ($l * sqrt($segments))}]
    return [expr {sqrt($threshold ** 2 + $mobility ** 2 + $width ** 2 + $length ** 2)}]
}

# The kit's mismatch parameters of one device type, read from its model file.
proc equations::mismatch_parameters {type} {
    if {$type ni {nmos pmos}} {
        error "device type '$type' is not nmos or pmos"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    if {![file isfile $path]} {
        error "the kit's mismatch file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    foreach key {delvto factuo dw dl} {
        if {![regexp -line "^\\.param\\s+sg13g2_lv_${type}_${key}_mm\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "the kit's mismatch file has no number for sg13g2_lv_${type}_${key}_mm"
        }
        dict set parameters $key $value
    }
    return $parameters
}

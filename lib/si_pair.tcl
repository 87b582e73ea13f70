# ==========================================================================
# si_pair.tcl  sizes the regulated-cascode SI memory pair
# ==========================================================================
package provide trumirror::si_pair 1.0
package require trumirror::oppoint
package require trumirror::equations
package require trumirror::ngspice

namespace eval si_pair {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    # ------------------------------------------------------------ pair
    variable pair_ports {
        {BL   inout} {BLR  inout} {OUTP inout} {OUTN inout} {VREF in}  {VBL  in}
        {NB   in}    {NC   in}    {PB   in}    {S2   in}    {S2B  in}  {S2F  in}
        {S2FB in}    {SD   in}    {SDB  in}    {S1   in}    {S1B  in}  {SO   in}
        {SOB  in}    {EN   in}    {ENB  in}    {VDD  inout} {VSS  inout}
    }

    # ------------------------------------------------------------ cell
    # One memory cell. The pair holds two, the memory on BL and OUTP and the
    # reference on BLR and OUTN, with every other port shared.
    variable cell_ports {
        {B    inout} {O    inout} {VREF in} {VBL  in} {NB   in} {NC   in} {PB   in}
        {S2   in}    {S2B  in}    {S2F  in} {S2FB in} {SD   in} {SDB  in} {S1   in}
        {S1B  in}    {SO   in}    {SOB  in} {EN   in} {ENB  in} {VDD  inout} {VSS  inout}
    }

    # name, role, type, then drain gate source bulk, or the two plates of a
    # capacitor with the top plate first and two empty fields. Both devices
    # of a transmission gate put the same net at the top of the sheet.
    variable devices {
        M1    memory          pmos X   G    VDD  VDD
        M2    cascode         pmos D   C    X    VDD
        MJC   sink_cascode    nmos D   NC   JM   VSS
        MJ    sink            nmos JM  NB   VSS  VSS
        MF1   follower        nmos VDD X    XS   VSS
        MF1S  follower_sink   nmos XS  NB   VSS  VSS
        MF2   follower        nmos VDD VREF RS   VSS
        MF2S  follower_sink   nmos RS  NB   VSS  VSS
        MRA   reg_pair        nmos N0  XS   T    VSS
        MRB   reg_pair        nmos N1  RS   T    VSS
        MRT   reg_tail        nmos T   NB   VSS  VSS
        MLA   reg_load        pmos N0  N0   VDD  VDD
        MLB   reg_load        pmos N1  N0   VDD  VDD
        MS    reg_stage       pmos C   N1   VDD  VDD
        MSL   reg_stage_sink  nmos C   NB   VSS  VSS
        MZN   reg_zero_n      nmos C   VDD  CZ   VSS
        MZP   reg_zero_p      pmos C   VSS  CZ   VDD
        CC    reg_miller      cap  N1  CZ   -    -
        MIE   in_enable       pmos IE  ENB  VDD  VDD
        MIT   in_tail         pmos IT  PB   IE   VDD
        MIA   in_pair         pmos IA  B    IT   VDD
        MIB   in_pair         pmos IB  VBL  IT   VDD
        MNA   in_mirror_n     nmos IA  IA   VSS  VSS
        MNB   in_mirror_n     nmos IB  IB   VSS  VSS
        MNA2  in_mirror_n     nmos A   IA   VSS  VSS
        MNB2  in_mirror_n     nmos IP  IB   VSS  VSS
        MPP   in_mirror_p     pmos IP  IP   VDD  VDD
        MPP2  in_mirror_p     pmos A   IP   VDD  VDD
        MCN   in_clamp        nmos IA  ENB  VSS  VSS
        MCP   in_clamp        pmos IP  EN   VDD  VDD
        CIN   in_miller       cap  B   A    -    -
        M2N   switch          nmos A   S2   G    VSS
        M2P   switch          pmos G   S2B  A    VDD
        MD2N  dummy           nmos G   S2B  G    VSS
        MD2P  dummy           pmos G   S2   G    VDD
        MFN   switch          nmos A   S2F  F    VSS
        MFP   switch          pmos F   S2FB A    VDD
        MDFN  dummy           nmos F   S2FB F    VSS
        MDFP  dummy           pmos F   S2F  F    VDD
        C2    attenuator      cap  G   F    -    -
        C1    attenuator_hold cap  F   VSS  -    -
        MDN   diode_switch    nmos A   SD   D    VSS
        MDP   diode_switch    pmos D   SDB  A    VDD
        M1N   switch          nmos B   S1   D    VSS
        M1P   switch          pmos D   S1B  B    VDD
        MON   output_switch   nmos D   SO   O    VSS
        MOP   output_switch   pmos O   SOB  D    VDD
        MKN   switch          nmos B   S1B  VBL  VSS
        MKP   switch          pmos VBL S1   B    VDD
    }

    # Roles kept at these sizes, in um, or in F for the compensation
    # capacitors. Current mirrors count bias units with m; the follower sink
    # is the unit device that the bench's NB diode copies.
    variable fixed {
        follower        {w 0.15 l 4    ng 1 m 1}
        follower_sink   {w 1    l 4    ng 1 m 1}
        reg_pair        {w 1    l 0.5  ng 1 m 1}
        reg_tail        {w 1    l 4    ng 1 m 2}
        reg_load        {w 0.5  l 1    ng 1 m 1}
        reg_stage       {w 1    l 0.5  ng 1 m 1}
        reg_stage_sink  {w 1    l 4    ng 1 m 4}
        reg_zero_n      {w 0.15 l 4    ng 1 m 1}
        reg_zero_p      {w 0.15 l 2.5  ng 1 m 1}
        reg_miller      {c 40e-15}
        in_enable       {w 1    l 0.13 ng 1 m 1}
        in_tail         {w 1    l 2    ng 1 m 4}
        in_pair         {w 2    l 2    ng 1 m 1}
        in_mirror_n     {w 1    l 2    ng 1 m 1}
        in_mirror_p     {w 1    l 2    ng 1 m 1}
        in_miller       {c 300e-15}
        in_clamp        {w 0.3  l 0.13 ng 1 m 1}
        switch          {w 1    l 0.13 ng 1 m 1}
        dummy           {w 0.5  l 0.13 ng 1 m 1}
        diode_switch    {w 1    l 0.13 ng 1 m 1}
        output_switch   {w 4    l 0.13 ng 1 m 1}
        sink            {w 1    l 4    ng 1}
        bias_n          {w 1    l 4    ng 1 m 1}
        bias_p          {w 1    l 2    ng 1 m 1}
    }

    # Roles that work in their linear region, or as diodes, by design
    variable linear {memory switch dummy diode_switch output_switch reg_zero_n reg_zero_p in_enable in_clamp}

    # Nodes that the study reports
    variable nodes {B G X C D A F JM T XS N1 IT}

    # Phase levels of the two states, 1 for VDD
    variable track {S2 1 S2B 0 S2F 1 S2FB 0 SD 0 SDB 1 S1 1 S1B 0 SO 0 SOB 1 EN 1 ENB 0}
    variable hold  {S2 0 S2B 1 S2F 0 S2FB 1 SD 0 SDB 1 S1 0 S1B 1 SO 1 SOB 0 EN 0 ENB 1}
}

# ==========================================================================
# sizes and netlist text
# ==========================================================================

proc si_pair::conditions {design} {
    set conditions {}
    foreach corner [dict get $design corners] {
        foreach temp [dict get $design temps] {
            lappend conditions [list $corner $temp [dict get $design vdd]]
        }
    }
    return $conditions
}

proc si_pair::cap_corner {corner} {
    return [dict get {tt cap_typ ss cap_wcs ff cap_bcs} $corner]
}

proc si_pair::label {condition} {
    lassign $condition corner temp vdd
    return [format "%s %d C %.2f V" $corner [expr {round($temp)}] $vdd]
}

# The kit's MIM capacitance per area and per edge, in F/um2 and F/um
proc si_pair::mim_density {} {
    set path [file join [ngspice::kit_root] libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    if {![file isfile $path]} {
        error "the kit's technology file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach key {cmim_caspec cmim_cpspec cmim_minLW} {
        if {![regexp "\"$key\"\\s*:\\s*\"(\[0-9.eE+-\]+)(\[munpf\]?)\"" $text -> value unit]} {
            error "the kit's technology file has no value for $key"
        }
        set scale [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $unit]
        dict set result $key [expr {$value * $scale}]
    }
    # per m2 and per m to per um2 and per um, and the side in um
    return [dict create area [expr {[dict get $result cmim_caspec] * 1e-12}] \
        edge [expr {[dict get $result cmim_cpspec] * 1e-6}] \
        min_side [expr {[dict get $result cmim_minLW] * 1e6}]]
}

# Side in um of the largest square MIM, on a 10 nm grid, that stays at or
# under the capacitance given
proc si_pair::mim_side {capacitance density} {
    set area [dict get $density area]
    set edge [dict get $density edge]
    set side [expr {(-4 * $edge + sqrt(16 * $edge ** 2 + 4 * $area * $capacitance)) / (2 * $area)}]
    set side [expr {floor($side * 100 + 1e-9) / 100.0}]
    if {$side < [dict get $density min_side]} {
        error "a MIM of [format %.3g $capacitance] F is under the kit's least side of [dict get $density min_side] um"
    }
    return $side
}

proc si_pair::mim_capacitance {side density} {
    return [expr {[dict get $density area] * $side ** 2 + 4 * [dict get $density edge] * $side}]
}

# Every role of the cell with its size; fixed roles come from the table
proc si_pair::role_sizes {chosen density} {
    variable fixed
    set sizes [dict create]
    dict for {role size} $fixed {
        if {[dict exists $size c]} {
            set side [mim_side [dict get $size c] $density]
            set size [dict create w $side l $side]
        }
        dict set sizes $role $size
    }
    return [dict merge $sizes $chosen]
}

proc si_pair::size_text {size} {
    set words [list w=[dict get $size w]u l=[dict get $size l]u]
    foreach key {ng m} {
        lappend words $key=[expr {[dict exists $size $key] ? [dict get $size $key] : 1}]
    }
    return [join $words]
}

# The cell as a subcircuit. Rewire maps DEVICE.PIN to another net, and extra
# ports expose inner nets, both for the analysis decks only.
proc si_pair::subckt {name sizes {rewire {}} {extra {}}} {
    variable models
    variable devices
    variable cell_ports
    set ports [concat [lmap port $cell_ports {lindex $port 0}] $extra]
    set lines [list ".subckt $name [join $ports]"]
    foreach {device role type a b c d} $devices {
        if {![dict exists $sizes $role]} {
            error "the sizes hold no $role of si_pair"
        }
        set size [dict get $sizes $role]
        if {$type eq "cap"} {
            set nets [list $a $b]
            foreach pin {1 2} {
                if {[dict exists $rewire $device.$pin]} {
                    lset nets [expr {$pin - 1}] [dict get $rewire $device.$pin]
                }
            }
            lappend lines [format "X%s %s cap_cmim w=%.8g l=%.8g m=1" $device [join $nets] \
                [expr {[dict get $size w] * 1e-6}] [expr {[dict get $size l] * 1e-6}]]
            continue
        }
        set nets [list $a $b $c $d]
        foreach pin {D G S B} index {0 1 2 3} {
            if {[dict exists $rewire $device.$pin]} {
                lset nets $index [dict get $rewire $device.$pin]
            }
        }
        lappend lines "X$device [join $nets] [dict get $models $type] [size_text $size]"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc si_pair::device_type {device} {
    variable devices
    foreach {name role type a b c d} $devices {
        if {$name eq $device} {
            return $type
        }
    }
    error "si_pair has no device $device"
}

proc si_pair::probe {path device} {
    variable models
    return "@n.$path.x[string tolower $device].n[dict get $models [device_type $device]]"
}

# ==========================================================================
# analysis decks
# ==========================================================================

# Models, supply, references, the bench's bias diodes and the phases of one
# state. The diodes stand in for the read-out's bias cell: NB and NC sink
# one bias unit each into an NMOS diode, PB sources one into a PMOS diode.
proc si_pair::frame {design condition sizes state title} {
    lassign $condition corner temp vdd
    set unit [dict get $design pair_bias_unit]
    set lines [list $title \
        ".lib cornerMOSlv.lib mos_$corner" ".lib cornerCAP.lib [cap_corner $corner]" ".temp $temp" \
        "vvdd VDD 0 $vdd" \
        "vvref VREF 0 [expr {$vdd - [dict get $design pair_vds1]}]" \
        "vvbl VBL 0 [dict get $design vbl]" \
        "ibn VDD NB $unit" "xbn NB NB 0 0 sg13_lv_nmos [size_text [dict get $sizes bias_n]]" \
        "ibc VDD NC $unit" "xbc NC NC 0 0 sg13_lv_nmos [size_text [dict get $sizes bias_cascode]]" \
        "ibp PB 0 $unit" "xbp PB PB VDD VDD sg13_lv_pmos [size_text [dict get $sizes bias_p]]"]
    dict for {phase level} $state {
        lappend lines "v[string tolower $phase] $phase 0 [expr {$level ? $vdd : 0}]"
    }
    return $lines
}

proc si_pair::cell_instance {name bitline output {extra {}}} {
    variable cell_ports
    set nets {}
    foreach port $cell_ports {
        set port [lindex $port 0]
        set map [dict create B $bitline O $output VSS 0]
        lappend nets [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
    }
    return "$name [join [concat $nets $extra]] si_cell"
}

# Prints a vector's value at each index as '@fig PREFIX.INDEX.NAME VALUE'
proc si_pair::print_each {name expression count} {
    set lines [list "let value = $expression"]
    if {$count == 1} {
        return [concat $lines [list "echo \"@fig 0.$name \$&value\""]]
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "let one = value\[$index\]" "echo \"@fig $index.$name \$&one\""
    }
    return $lines
}

# Figures printed as INDEX.NAME, gathered into one dict for each index
proc si_pair::by_index {figures count} {
    set rows [lrepeat $count {}]
    dict for {key value} $figures {
        if {![regexp {^(\d+)\.(.+)$} $key -> index name]} {
            continue
        }
        if {$index >= $count} {
            error "figure $key lies past the $count points of the sweep"
        }
        lset rows $index [dict merge [lindex $rows $index] [dict create $name $value]]
    }
    return $rows
}

# ==========================================================================
# devices
# ==========================================================================

proc si_pair::currents {design} {
    set j [expr {[dict get $design pair_sink_units] * [dict get $design pair_bias_unit]}]
    set full [expr {$j + [dict get $design codes] * [dict get $design lsb]}]
    return [list $j $full]
}

# The memory is drawn as units, each one finger, that the layout places in
# its common-centroid group.
proc si_pair::memory_width {sizes} {
    set memory [dict get $sizes memory]
    return [expr {[dict get $memory w] * [dict get $memory m]}]
}

proc si_pair::fingers {width design} {
    return [expr {max(1, int(ceil($width / [dict get $design pair_memory_finger] - 1e-9)))}]
}

# ---------------------------------------------------------------- leakage
# Net current into the held gate from S2 and its dummy at each gate level,
# with the far side of S2 at the gate's level, so that no channel current
# flows. Returns one list of {level current} pairs for each condition.
proc si_pair::switch_leakage {design sizes conditions} {
    set switch [size_text [dict get $sizes switch]]
    set dummy  [size_text [dict get $sizes dummy]]
    set jobs {}
    set names {}
    set index 0
    foreach condition $conditions {
        lassign $condition corner temp vdd
        set name "leak[incr index]-$corner-[string map {- m} $temp]"
        set deck [list "hold leakage into the memory gate" \
            ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" \
            "vvdd VDD 0 $vdd" "vgate G 0 0.5" "efar A 0 G 0 1" \
            "xsn A 0 G 0 sg13_lv_nmos $switch" "xsp A VDD G VDD sg13_lv_pmos $switch" \
            "xdn G VDD G 0 sg13_lv_nmos $dummy" "xdp G 0 G VDD sg13_lv_pmos $dummy" \
            ".control" "dc vgate 0.2 1.1 0.01" \
            {*}[print_each leak "i(vgate)" 91] {*}[print_each level "v(g)" 91] ".endc" ".end"]
        lappend jobs $name [join $deck \n]
        lappend names $name
    }
    set results [ngspice::run_all $jobs]
    set curves {}
    foreach name $names {
        set rows [by_index [dict get $results $name] 91]
        lappend curves [lmap row $rows {list [dict get $row level] [dict get $row leak]}]
    }
    return $curves
}

# Linear interpolation on a curve of {x y} pairs in rising x
proc si_pair::interpolate {curve x} {
    set previous {}
    foreach point $curve {
        lassign $point px py
        if {$previous ne ""} {
            lassign $previous qx qy
            if {$x >= $qx && $x <= $px} {
                return [expr {$qy + ($py - $qy) * ($x - $qx) / ($px - $qx)}]
            }
        }
        set previous $point
    }
    error "level $x lies outside the curve from [lindex $curve 0 0] to [lindex $curve end 0]"
}

# ---------------------------------------------------------------- memory
# Each candidate at J and at full scale, with Vds1 across it. Droop is the
# change of the held current over the read time from the gate's own current
# and the switch leakage at its level, on its gate capacitance; H droops by
# the memory's change at full scale less the reference's at J.
proc si_pair::memory {design sizes} {
    set conditions [conditions $design]
    lassign [currents $design] j full
    set vds1 [dict get $design pair_vds1]
    set length [dict get $design pair_memory_length]
    set read [dict get $design pair_read]

    set points {}
    foreach width [dict get $design pair_memory_widths] {
        set ng [fingers $width $design]
        foreach id [list $j $full] {
            lappend points [list type pmos w $width l $length ng $ng vds $vds1 id $id]
        }
    }
    set tables [oppoint::tables [lmap c $conditions {lrange $c 0 1}] $points]
    set leakage [switch_leakage $design $sizes $conditions]

    set rows {}
    set index 0
    foreach width [dict get $design pair_memory_widths] {
        set vov Inf
        set worst_vov {}
        set droop 0.0
        set worst_droop {}
        set per_point {}
        foreach table $tables curve $leakage condition $conditions {
            set at_j    [lindex $table $index]
            set at_full [lindex $table [expr {$index + 1}]]
            set vdd [lindex $condition 2]
            set overdrive [expr {[dict get $at_j vgs] - [dict get $at_j vth]}]
            if {$overdrive < $vov} {
                set vov $overdrive
                set worst_vov $condition
            }
            set change {}
            foreach at [list $at_full $at_j] {
                set level [expr {$vdd - [dict get $at vgs]}]
                set into [expr {[dict get $at ig] + [interpolate $curve $level]}]
                lappend change [expr {-[dict get $at gm] * $into * $read / [dict get $at cgg]}]
            }
            lassign $change memory_change reference_change
            set held [expr {$memory_change - $reference_change}]
            lappend per_point [dict create condition $condition vov $overdrive \
                gate_j [expr {$vdd - [dict get $at_j vgs]}] gate_full [expr {$vdd - [dict get $at_full vgs]}] \
                gm_full [dict get $at_full gm] cgg_j [dict get $at_j cgg] cgg_full [dict get $at_full cgg] \
                memory_droop $memory_change reference_droop $reference_change droop $held]
            if {abs($held) > abs($droop)} {
                set droop $held
                set worst_droop $condition
            }
        }
        set fits [expr {$vov >= [dict get $design pair_memory_vov]}]
        lappend rows [dict create w $width l $length ng [fingers $width $design] vov $vov worst_vov $worst_vov \
            droop $droop worst_droop $worst_droop fits $fits points $per_point]
        incr index 2
    }
    set chosen [least_droop $rows]
    if {$chosen eq ""} {
        error "no memory of the listed widths keeps an overdrive of [dict get $design pair_memory_vov] V at J at every point"
    }
    return [dict create chosen $chosen candidates $rows]
}

# The fitting row of least droop; of equal droops, the narrower
proc si_pair::least_droop {rows} {
    set best {}
    foreach row $rows {
        if {![dict get $row fits]} {
            continue
        }
        if {$best eq ""} {
            set best $row
            continue
        }
        set droop [expr {abs([dict get $row droop])}]
        set least [expr {abs([dict get $best droop])}]
        if {$droop < $least - 1e-12 || (abs($droop - $least) <= 1e-12 && [dict get $row w] < [dict get $best w])} {
            set best $row
        }
    }
    return $best
}

# ---------------------------------------------------------------- output switch
# Resistance of the output switch at each level of the output range, from
# both devices 10 mV across
proc si_pair::switch_resistance {design sizes levels} {
    set conditions [conditions $design]
    set size [dict get $sizes output_switch]
    set points {}
    foreach condition $conditions {
        set vdd [lindex $condition 2]
        set list {}
        foreach level $levels {
            lappend list [list type nmos w [dict get $size w] l [dict get $size l] vgs [expr {$vdd - $level}] vds 0.01]
            lappend list [list type pmos w [dict get $size w] l [dict get $size l] vgs $level vds 0.01]
        }
        lappend points $list
    }
    set tables [oppoint::tables_each [lmap c $conditions {lrange $c 0 1}] $points]
    set result {}
    foreach table $tables {
        set row {}
        foreach {n p} $table level $levels {
            lappend row [expr {0.01 / ([dict get $n id] + [dict get $p id])}]
        }
        lappend result $row
    }
    return $result
}

# ---------------------------------------------------------------- cascode
# The cascode must stay saturated with the output at the top of its range
# and the full-scale current through the output switch.
proc si_pair::cascode {design sizes} {
    set conditions [conditions $design]
    lassign [currents $design] j full
    set high [lindex [dict get $design pair_outputs] 1]
    set margin [dict get $design pair_margin]
    set resistances [switch_resistance $design $sizes [list $high]]

    set candidates {}
    foreach width [dict get $design pair_cascode_widths] {
        foreach length [dict get $design pair_cascode_lengths] {
            lappend candidates [list $width $length]
        }
    }
    set points {}
    foreach condition $conditions resistance $resistances {
        set vdd [lindex $condition 2]
        set across [expr {$vdd - [dict get $design pair_vds1] - $high - $full * [lindex $resistance 0]}]
        lappend points [lmap candidate $candidates {
            list type pmos w [lindex $candidate 0] l [lindex $candidate 1] vds $across id $full
        }]
    }
    set tables [oppoint::tables_each [lmap c $conditions {lrange $c 0 1}] $points]

    set rows {}
    foreach candidate $candidates index [lsearch -all $candidates *] {
        lassign $candidate width length
        set least Inf
        set gain Inf
        set worst {}
        foreach table $tables condition $conditions {
            set at [lindex $table $index]
            set left [expr {[dict get $at vds] - [dict get $at vdss]}]
            if {$left < $least} {
                set least $left
                set worst $condition
            }
            set gain [expr {min($gain, [dict get $at gm] / [dict get $at gds])}]
        }
        set fits [expr {$least >= $margin && $gain >= [dict get $design pair_cascode_gain]}]
        lappend rows [dict create w $width l $length margin $least gain $gain worst $worst \
            area [expr {$width * $length}] fits $fits]
    }
    set chosen {}
    foreach row $rows {
        if {![dict get $row fits]} {
            continue
        }
        if {$chosen eq "" || [dict get $row area] < [dict get $chosen area] - 1e-9} {
            set chosen $row
        }
    }
    if {$chosen eq ""} {
        error "no cascode of the listed sizes keeps a margin of $margin V and a gain of [dict get $design pair_cascode_gain] at the top of the output range"
    }
    return [dict create chosen $chosen candidates $rows resistances $resistances]
}

# ---------------------------------------------------------------- sink
# J is a stack of the bias unit under a cascode, both as many units wide as
# J holds. The cascode's gate NC comes from a diode fed by one bias unit.
# Both devices keep their margin with the cell at the bottom of its range.
proc si_pair::sink {design sizes} {
    set conditions [conditions $design]
    set unit [dict get $design pair_bias_unit]
    set margin [dict get $design pair_sink_margin]
    set bottom [expr {min([lindex [dict get $design pair_outputs] 0], [dict get $design vbl])}]
    set sink [dict get $sizes sink]

    set diodes {}
    foreach width [dict get $design pair_bias_widths] {
        foreach length [dict get $design pair_bias_lengths] {
            lappend diodes [list $width $length]
        }
    }
    set points [list [list type nmos w [dict get $sink w] l [dict get $sink l] vds 0.2 id $unit]]
    foreach length [dict get $design pair_sink_lengths] {
        lappend points [list type nmos w [dict get $sink w] l $length vds 0.2 id $unit]
    }
    foreach diode $diodes {
        lappend points [list type nmos w [lindex $diode 0] l [lindex $diode 1] vds 0.7 id $unit]
    }
    set tables [oppoint::tables [lmap c $conditions {lrange $c 0 1}] $points]

    set rows {}
    set cascodes [llength [dict get $design pair_sink_lengths]]
    foreach length [dict get $design pair_sink_lengths] cascode [lsearch -all [dict get $design pair_sink_lengths] *] {
        foreach diode $diodes index [lsearch -all $diodes *] {
            set least Inf
            set worst {}
            set levels {}
            foreach table $tables condition $conditions {
                set unit_device [lindex $table 0]
                set at_cascode [lindex $table [expr {1 + $cascode}]]
                set at_diode [lindex $table [expr {1 + $cascodes + $index}]]
                set middle [expr {[dict get $at_diode vgs] - [dict get $at_cascode vgs]}]
                set lower [expr {$middle - [dict get $unit_device vdss]}]
                set upper [expr {$bottom - $middle - [dict get $at_cascode vdss]}]
                lappend levels [list $condition [dict get $at_diode vgs] $middle]
                foreach left [list $lower $upper] {
                    if {$left < $least} {
                        set least $left
                        set worst $condition
                    }
                }
            }
            lappend rows [dict create l $length diode $diode margin $least worst $worst levels $levels \
                fits [expr {$least >= $margin}]]
        }
    }
    set chosen {}
    foreach row $rows {
        if {$chosen eq "" || [dict get $row margin] > [dict get $chosen margin]} {
            set chosen $row
        }
    }
    if {![dict get $chosen fits]} {
        error "no cascode of J keeps a margin of $margin V on both devices with the cell at $bottom V"
    }
    return [dict create chosen $chosen candidates $rows]
}

# ==========================================================================
# the sized cell
# ==========================================================================

proc si_pair::all_conditions {design} {
    return [concat [conditions $design] [dict get $design pair_crossings]]
}

proc si_pair::mos_devices {} {
    variable devices
    set result {}
    foreach {name role type a b c d} $devices {
        if {$type ne "cap"} {
            lappend result $name $role
        }
    }
    return $result
}

# Device parameters read from every MOS of the cell
proc si_pair::device_saves {path} {
    set saves {}
    foreach {device role} [mos_devices] {
        foreach parameter {vds vdss ids gm gds gmb vth cgg vgs lp_cox lp_cgov lp_cfr} {
            lappend saves "[probe $path $device]\[$parameter\]"
        }
    }
    return $saves
}

proc si_pair::device_prints {path count} {
    set lines {}
    foreach {device role} [mos_devices] {
        foreach parameter {vds vdss ids gm gds gmb vth cgg vgs lp_cox lp_cgov lp_cfr} {
            lappend lines {*}[print_each $device.$parameter "abs([probe $path $device]\[$parameter\])" $count]
        }
    }
    return $lines
}

# Nodes named in top are ports of the deck's top level
proc si_pair::node_prints {count {top {B}}} {
    variable nodes
    set lines {}
    foreach node $nodes {
        set net [expr {$node in $top ? $node : "x1.[string tolower $node]"}]
        lappend lines {*}[print_each v.$node "v($net)" $count]
    }
    return $lines
}

# ---------------------------------------------------------------- track
# The cell tracks the bitline current of every code, from an ideal source.
proc si_pair::track_deck {design sizes condition} {
    variable track
    set lsb [dict get $design lsb]
    set codes [dict get $design codes]
    set count [expr {$codes + 1}]
    set lines [frame $design $condition $sizes $track "si_pair tracking every code, [label $condition]"]
    lappend lines [subckt si_cell $sizes] [cell_instance x1 B O] \
        "vout O 0 [dict get $design vbl]" "ibl B 0 0" \
        ".control" "save all [join [device_saves x1]]" \
        "dc ibl 0 [expr {$codes * $lsb}] $lsb" \
        {*}[node_prints $count] {*}[device_prints x1 $count] \
        {*}[print_each supply "-i(vvdd)" $count] ".endc" ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------- hold
# The gate is held at the level that tracking found and the cell delivers
# into the output level given.
proc si_pair::hold_deck {design sizes condition gate output} {
    variable hold
    set lines [frame $design $condition $sizes $hold "si_pair holding, [label $condition]"]
    lappend lines [subckt si_cell $sizes {} {G}] [cell_instance x1 B O {G}] \
        "vout O 0 $output" "vgate G 0 $gate" \
        ".control" "save all [join [device_saves x1]]" "op" \
        {*}[node_prints 1 {B G}] {*}[device_prints x1 1] \
        {*}[print_each held "i(vout)" 1] {*}[print_each supply "-i(vvdd)" 1] ".endc" ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------- loops
# Each loop is opened for AC at one gate, the input loop at the input pair
# and the regulating loop at the follower, and closed for DC by an inductor.
proc si_pair::loop_deck {design sizes condition current} {
    variable track
    set lines [frame $design $condition $sizes $track "si_pair loop gains, [label $condition]"]
    lappend lines [subckt si_cell $sizes {MIA.G BI MF1.G XI} {BI XI X}] [cell_instance x1 B O {BI XI X}] \
        "vout O 0 [dict get $design vbl]" "ibl B 0 $current" \
        "lbreak B BI 1G" "cbreak BI BAC 1" "vbac BAC 0 dc 0 ac 1" \
        "lxbreak X XI 1G" "cxbreak XI XAC 1" "vxac XAC 0 dc 0 ac 1" \
        ".control" "op"
    # A source written with no AC part cannot be given one later, so both
    # start with one and the other is silenced for each run.
    foreach {loop source other gain} {input vbac vxac {-v(b)/v(bi)} regulating vxac vbac {-v(x)/v(xi)}} {
        lappend lines "alter @$source\[acmag\] = 1" "alter @$other\[acmag\] = 0" "ac dec 40 1k 1G" \
            "let loop = $gain" "let magnitude = db(loop)" "let phase = 180 / pi * cph(loop)" \
            "meas ac crossing when magnitude=0 fall=1" "meas ac lag find phase when magnitude=0 fall=1" \
            "meas ac low find magnitude at=1k" \
            "let margin = 180 + lag" \
            "echo \"@fig $loop.gain_db \$&low\"" "echo \"@fig $loop.crossing_hz \$&crossing\"" \
            "echo \"@fig $loop.margin_deg \$&margin\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------- study
proc si_pair::study {design sizes} {
    set conditions [all_conditions $design]
    set codes [dict get $design codes]
    set count [expr {$codes + 1}]
    lassign [currents $design] j full
    set outputs [dict get $design pair_outputs]

    set jobs {}
    foreach condition $conditions index [lsearch -all $conditions *] {
        lappend jobs track$index [track_deck $design $sizes $condition]
        foreach current [list 0 [expr {$codes * [dict get $design lsb]}]] code [list 0 $codes] {
            lappend jobs loop$index.$code [loop_deck $design $sizes $condition $current]
        }
    }
    set results [ngspice::run_all $jobs]

    set tracks {}
    set holds {}
    foreach condition $conditions index [lsearch -all $conditions *] {
        set rows [by_index [dict get $results track$index] $count]
        lappend tracks $rows
        foreach code [list 0 $codes] {
            foreach output $outputs {
                lappend holds hold$index.$code.$output \
                    [hold_deck $design $sizes $condition [dict get [lindex $rows $code] v.G] $output]
            }
        }
    }
    set held [ngspice::run_all $holds]

    set points {}
    foreach condition $conditions index [lsearch -all $conditions *] track $tracks {
        set point [dict create condition $condition track $track]
        foreach code [list 0 $codes] {
            dict set point loops $code [dict get $results loop$index.$code]
            foreach output $outputs {
                dict set point hold $code $output [lindex [by_index [dict get $held hold$index.$code.$output] 1] 0]
            }
        }
        lappend points $point
    }
    return $points
}

# ==========================================================================
# predictions
# ==========================================================================

proc si_pair::parameter {row device name} {
    set key $device.$name
    if {![dict exists $row $key]} {
        error "the study printed no $key"
    }
    return [dict get $row $key]
}

# ---------------------------------------------------------------- output resistance
# rout = rds1 (gm2 rds2) A, where A is the thesis's gm4 rds4 of a single
# regulating transistor, here the second stage alone, or the whole gain of
# the regulating amplifier: follower, first stage and second stage. J's
# cascode stands in parallel.
proc si_pair::output_resistance {row} {
    foreach {name device} {m1 M1 m2 M2 f MF1 fs MF1S a MRA b MRB load MLB s MS sink MSL j MJ jc MJC} {
        foreach parameter {gm gds gmb} {
            set $name.$parameter [parameter $row $device $parameter]
        }
    }
    set follower [expr {${f.gm} / (${f.gm} + ${f.gmb} + ${f.gds} + ${fs.gds})}]
    set first    [expr {${a.gm} / (${b.gds} + ${load.gds})}]
    set second   [expr {${s.gm} / (${s.gds} + ${sink.gds})}]
    set gain [expr {$follower * $first * $second}]
    set rds1 [expr {1.0 / ${m1.gds}}]
    set rds2 [expr {1.0 / ${m2.gds}}]
    set single [equations::regulated_rout $rds1 ${m2.gm} $rds2 $second]
    set regulated [equations::regulated_rout $rds1 ${m2.gm} $rds2 $gain]
    set sink [expr {(1.0 / ${j.gds}) * ${jc.gm} / ${jc.gds}}]
    return [dict create gain $gain second $second single $single regulated $regulated sink $sink \
        cell [expr {1.0 / (1.0 / $regulated + 1.0 / $sink)}]]
}

# ---------------------------------------------------------------- loading
# The unit sources' output conductance against the read-out's input
# conductance, the memory's gm times the input amplifier's gain
proc si_pair::loading {row unit_conductance codes} {
    set gain [expr {[parameter $row MIA gm] / ([parameter $row MNA2 gds] + [parameter $row MPP2 gds])}]
    set input [expr {[parameter $row M1 gm] * $gain}]
    return [dict create gain $gain input $input output [expr {$codes * $unit_conductance}] \
        error [equations::loading_error [expr {$codes * $unit_conductance}] $input]]
}

# ---------------------------------------------------------------- feedthrough
# Charge that one device of an undummied transmission gate leaves on its held
# side as it opens: half its channel charge, and its overlap and fringe
# capacitance times the gate swing left after it cuts off. The NMOS's is
# negative and the PMOS's positive, so a gate's net step is a small
# difference of two large ones.
proc si_pair::opening_charge {row device type level vdd} {
    set vth [parameter $row $device vth]
    set cox [parameter $row $device lp_cox]
    set edge [expr {[parameter $row $device lp_cgov] + [parameter $row $device lp_cfr]}]
    if {$type eq "nmos"} {
        set channel [expr {$cox * max(0.0, $vdd - $level - $vth)}]
        return [expr {-($channel / 2 + $edge * min($vdd, $level + $vth))}]
    }
    set channel [expr {$cox * max(0.0, $level - $vth)}]
    return [expr {$channel / 2 + $edge * min($vdd, $vdd - $level + $vth)}]
}

# The step of each device of S2 on the gate, and of S2' on F, which the
# attenuator passes as C2 / (C2 + Cgs1) to the gate. The current follows
# di = gm dv, a gate that rises lowering the PMOS memory's current; gm is
# taken from the operating point, and K' (W/L) Vds1 with K' from the memory
# at J is given beside it.
proc si_pair::feedthrough {row j_row design sizes c2} {
    set vdd [dict get $design vdd]
    set level [dict get $row v.G]
    set memory [dict get $sizes memory]
    set vds1 [dict get $design pair_vds1]
    set w [memory_width $sizes]
    set l [dict get $memory l]
    set kprime [expr {[parameter $j_row M1 gm] / ($w / $l * $vds1)}]
    set gm [parameter $row M1 gm]
    set cgs1 [parameter $row M1 cgg]
    set parasitic 0.0
    foreach device {MFN MFP MDFN MDFP} {
        set parasitic [expr {$parasitic + [parameter $row $device lp_cgov] + [parameter $row $device lp_cfr]}]
    }
    set hold [mim_capacitance [dict get $sizes attenuator_hold w] [mim_density]]
    set f_node [expr {$parasitic + $hold + $c2 * $cgs1 / ($c2 + $cgs1)}]
    set result [dict create kprime $kprime gm_equation [equations::linear_gm $kprime $w $l $vds1] \
        gm $gm cgs1 $cgs1 ratio [expr {$cgs1 / $c2}]]
    foreach {name device type node} {direct_n M2N nmos gate direct_p M2P pmos gate fine_n MFN nmos f fine_p MFP pmos f} {
        set charge [opening_charge $row $device $type $level $vdd]
        if {$node eq "gate"} {
            set step [expr {$charge / $cgs1}]
        } else {
            set step [equations::attenuated_step [expr {$charge / $f_node}] $c2 $cgs1]
        }
        dict set result step_$name $step
        dict set result current_$name [expr {-$gm * $step}]
    }
    foreach name {direct fine} {
        set step [expr {[dict get $result step_${name}_n] + [dict get $result step_${name}_p]}]
        dict set result step_$name $step
        dict set result current_$name [expr {-$gm * $step}]
    }
    return $result
}

# ---------------------------------------------------------------- currents
# One cell's branches; the pair doubles them, and the held output flows
# in hold only. The bias units stand for the diodes of the bias cell.
proc si_pair::branches {row design} {
    set j [parameter $row MJ ids]
    set regulating 0.0
    foreach device {MF1S MF2S MRT MSL} {
        set regulating [expr {$regulating + [parameter $row $device ids]}]
    }
    return [dict create sink $j regulating $regulating input [parameter $row MIT ids] \
        bias [expr {3 * [dict get $design pair_bias_unit]}]]
}

# ---------------------------------------------------------------- margins
# Saturation margin of a device, Vds less Vdsat, or empty for the roles
# that work in their linear region by design
proc si_pair::margin {row device role} {
    variable linear
    if {$role in $linear} {
        return {}
    }
    return [expr {[parameter $row $device vds] - [parameter $row $device vdss]}]
}

# ==========================================================================
# sizing
# ==========================================================================

# Output conductance of one unit source of the bitcell at VBL, from its
# current 10 mV either side, at each condition of the study
proc si_pair::unit_conductance {design unit} {
    set conditions [lmap c [all_conditions $design] {lrange $c 0 1}]
    set vbl [dict get $design vbl]
    set base [list type nmos w [dict get $unit w] l [dict get $unit l] segments [dict get $unit segments]]
    set biased [oppoint::tables $conditions [list [concat $base [list id [dict get $design lsb] vds $vbl]]]]
    set points {}
    foreach table $biased {
        set vgs [dict get [lindex $table 0] vgs]
        lappend points [list [concat $base [list vgs $vgs vds [expr {$vbl - 0.01}]]] \
            [concat $base [list vgs $vgs vds [expr {$vbl + 0.01}]]]]
    }
    set result {}
    foreach table [oppoint::tables_each $conditions $points] {
        lassign $table low high
        lappend result [expr {([dict get $high id] - [dict get $low id]) / 0.02}]
    }
    return $result
}

proc si_pair::size {design unit} {
    set density [mim_density]
    set sizes [role_sizes {} $density]
    dict set sizes sink m [dict get $design pair_sink_units]

    set memory [memory $design $sizes]
    set chosen [dict get $memory chosen]
    set units [dict get $chosen ng]
    dict set sizes memory [dict create w [expr {[dict get $chosen w] / double($units)}] l [dict get $chosen l] \
        ng 1 m $units]

    set cascode [cascode $design $sizes]
    dict set sizes cascode [dict create w [dict get $cascode chosen w] l [dict get $cascode chosen l] ng 1 m 1]

    set sink [sink $design $sizes]
    lassign [dict get $sink chosen diode] width length
    dict set sizes sink_cascode [dict create w [dict get $sizes sink w] l [dict get $sink chosen l] ng 1 \
        m [dict get $design pair_sink_units]]
    dict set sizes bias_cascode [dict create w $width l $length ng 1 m 1]

    # The attenuator against the least gate capacitance of the memory
    set cgs Inf
    foreach point [dict get $chosen points] {
        set cgs [expr {min($cgs, [dict get $point cgg_j], [dict get $point cgg_full])}]
    }
    set side [mim_side [expr {$cgs / [dict get $design pair_attenuation]}] $density]
    dict set sizes attenuator [dict create w $side l $side]
    set c2 [mim_capacitance $side $density]

    # C1 holds F, so that the step S2' leaves there is small before the
    # divider C2 / (C2 + Cgs1) takes its share to the gate.
    set hold_side [mim_side [expr {$c2 * [dict get $design pair_hold_ratio]}] $density]
    dict set sizes attenuator_hold [dict create w $hold_side l $hold_side]

    set study [study $design $sizes]
    return [dict create sizes $sizes memory $memory cascode $cascode sink $sink \
        attenuator [dict create cgs $cgs c2 $c2 side $side c1 [mim_capacitance $hold_side $density] \
            hold_side $hold_side] study $study \
        unit [unit_conductance $design $unit]]
}

# ==========================================================================
# report
# ==========================================================================

proc si_pair::nano {value} {
    return [format %.1f [expr {$value * 1e9}]]
}

proc si_pair::report {design result} {
    set lines {}
    set codes [dict get $design codes]
    set lsb [dict get $design lsb]
    lassign [currents $design] j full
    lassign [dict get $design pair_outputs] low high
    set sizes [dict get $result sizes]
    set c2 [dict get $result attenuator c2]
    lappend lines "Sizing report of si_pair, written by trumirrorsizer size" ""
    lappend lines [format "J %.2f uA, full scale %.2f uA, Vds1 %.3f V, outputs %.2f V to %.2f V, read %.0f ns after the output closes" \
        [expr {$j * 1e6}] [expr {$full * 1e6}] [dict get $design pair_vds1] $low $high [expr {[dict get $design pair_read] * 1e9}]]

    # ------------------------------------------------------------ memory
    lappend lines "" "1. Memory candidates at Vds1, least overdrive at J and droop of H at the read time (nA)"
    lappend lines [format "%6s %5s %3s %8s %-12s %9s %-12s %s" W L ng vov_J worst droop worst fits]
    foreach row [dict get $result memory candidates] {
        lappend lines [format "%6.2f %5.2f %3d %8.3f %-12s %9s %-12s %s" [dict get $row w] [dict get $row l] \
            [dict get $row ng] [dict get $row vov] [join [lrange [dict get $row worst_vov] 0 1] /] \
            [nano [dict get $row droop]] [join [lrange [dict get $row worst_droop] 0 1] /] \
            [expr {[dict get $row fits] ? "yes" : "no"}]]
    }
    lappend lines "" "Chosen memory at each point: gate at J and at full scale, overdrive at J, droop at the read time (nA)"
    lappend lines [format "%-16s %7s %7s %7s %8s %9s %7s" point gate_J gate_FS vov_J memory reference H]
    foreach point [dict get $result memory chosen points] {
        lappend lines [format "%-16s %7.3f %7.3f %7.3f %8s %9s %7s" [label [dict get $point condition]] \
            [dict get $point gate_j] [dict get $point gate_full] [dict get $point vov] \
            [nano [dict get $point memory_droop]] [nano [dict get $point reference_droop]] [nano [dict get $point droop]]]
    }

    # ------------------------------------------------------------ cascode and sink
    lappend lines "" "2. Cascode candidates at full scale with the output at $high V: least margin and intrinsic gain"
    lappend lines [format "%6s %5s %8s %7s %s" W L margin gain fits]
    foreach row [dict get $result cascode candidates] {
        lappend lines [format "%6.2f %5.2f %8.3f %7.1f %s" [dict get $row w] [dict get $row l] \
            [dict get $row margin] [dict get $row gain] [expr {[dict get $row fits] ? "yes" : "no"}]]
    }
    set sink [dict get $result sink chosen]
    lappend lines "" [format "3. J: %d units of the bias device under a cascode of L %.2f um, its gate from a %.2f/%.2f um diode; least margin %.3f V at %s" \
        [dict get $design pair_sink_units] [dict get $sink l] {*}[dict get $sink diode] [dict get $sink margin] \
        [label [dict get $sink worst]]]
    lappend lines [format "%-16s %7s %7s" point NC JM]
    foreach level [dict get $sink levels] {
        lassign $level condition gate middle
        lappend lines [format "%-16s %7.3f %7.3f" [label $condition] $gate $middle]
    }
    lappend lines "" [format "4. Attenuator: least Cgs1 %.1f fF, C2 %.2f fF (%.2f um square), Cgs1/C2 %.1f, C1 on F %.1f fF (%.2f um square)" \
        [expr {[dict get $result attenuator cgs] * 1e15}] [expr {$c2 * 1e15}] [dict get $result attenuator side] \
        [expr {[dict get $result attenuator cgs] / $c2}] [expr {[dict get $result attenuator c1] * 1e15}] \
        [dict get $result attenuator hold_side]]

    # ------------------------------------------------------------ points
    set worst_margin {}
    foreach point [dict get $result study] unit [dict get $result unit] {
        set condition [dict get $point condition]
        set vdd [lindex $condition 2]
        set track [dict get $point track]
        lappend lines "" "5. [label $condition]"
        lappend lines "Tracking, every code: node levels in V, cascode gate against the second stage's range, Vds1 against the memory's overdrive"
        lappend lines [format "%4s %6s %6s %6s %6s %13s %6s %6s %7s %s" code BL gate X C C_range D Vds1 vov1 "least margin"]
        foreach row $track code [lsearch -all $track *] {
            set least Inf
            set where {}
            foreach {device role} [mos_devices] {
                set left [margin $row $device $role]
                if {$left ne "" && $left < $least} {
                    set least $left
                    set where $device
                }
            }
            set lowest [parameter $row MSL vdss]
            set highest [expr {$vdd - [parameter $row MS vdss]}]
            lappend lines [format "%4d %6.3f %6.3f %6.4f %6.3f %6.3f-%6.3f %6.3f %6.4f %7.3f %.3f %s" $code \
                [dict get $row v.B] [dict get $row v.G] [dict get $row v.X] [dict get $row v.C] $lowest $highest \
                [dict get $row v.D] [expr {$vdd - [dict get $row v.X]}] \
                [expr {[parameter $row M1 vgs] - [parameter $row M1 vth]}] $least $where]
        }

        lappend lines "Saturation margin of every device, least over the codes in tracking and in hold at J and full scale with the output at $low V and $high V; the input amplifier is off in hold"
        lappend lines [format "%-6s %-15s %8s %8s %8s %8s %8s" device role track J_low J_high FS_low FS_high]
        foreach {device role} [mos_devices] {
            set cells {}
            set least Inf
            foreach row $track {
                set left [margin $row $device $role]
                if {$left ne ""} {
                    set least [expr {min($least, $left)}]
                }
            }
            lappend cells [expr {$least == Inf ? "linear" : [format %.3f $least]}]
            foreach code [list 0 $codes] {
                foreach output [list $low $high] {
                    if {[string match in_* $role]} {
                        lappend cells off
                        continue
                    }
                    set left [margin [dict get $point hold $code $output] $device $role]
                    lappend cells [expr {$left eq "" ? "linear" : [format %.3f $left]}]
                    if {$left ne "" && ($worst_margin eq "" || $left < [lindex $worst_margin 0])} {
                        set worst_margin [list $left $device $condition "hold"]
                    }
                }
            }
            if {$least != Inf && ($worst_margin eq "" || $least < [lindex $worst_margin 0])} {
                set worst_margin [list $least $device $condition "track"]
            }
            lappend lines [format "%-6s %-15s %8s %8s %8s %8s %8s" $device $role {*}$cells]
        }

        # -------------------------------------------------------- loops
        lappend lines "Loop gains in tracking: low-frequency gain, crossing and phase margin"
        foreach code [list 0 $codes] {
            set loops [dict get $point loops $code]
            foreach loop {input regulating} {
                lappend lines [format "code %2d %-11s %6.1f dB %8.2f MHz %6.1f deg" $code $loop \
                    [dict get $loops $loop.gain_db] [expr {[dict get $loops $loop.crossing_hz] / 1e6}] \
                    [dict get $loops $loop.margin_deg]]
            }
        }

        # -------------------------------------------------------- predictions
        lappend lines "Predicted output resistance in hold (MOhm): the memory with the second stage alone (gm4 rds4 form) and with the whole A_reg, J, and the cell"
        lappend lines [format "%4s %6s %8s %8s %8s %8s %8s %8s" code output A_reg single regulated J cell held_uA]
        foreach code [list 0 $codes] {
            foreach output [list $low $high] {
                set row [dict get $point hold $code $output]
                set rout [output_resistance $row]
                lappend lines [format "%4d %6.2f %8.1f %8.2f %8.2f %8.1f %8.2f %8.3f" $code $output [dict get $rout gain] \
                    [expr {[dict get $rout single] / 1e6}] [expr {[dict get $rout regulated] / 1e6}] \
                    [expr {[dict get $rout sink] / 1e6}] [expr {[dict get $rout cell] / 1e6}] \
                    [expr {[dict get $row held] * 1e6}]]
            }
        }
        set load [loading [lindex $track $codes] $unit $codes]
        lappend lines [format "Loading at full scale: gout %.3g S of %d unit sources, gin %.3g S (input amplifier gain %.0f), e_load %.2e" \
            [dict get $load output] $codes [dict get $load input] [dict get $load gain] [dict get $load error]]
        foreach code [list 0 $codes] {
            set feed [feedthrough [lindex $track $code] [lindex $track 0] $design $sizes $c2]
            lappend lines [format "Feedthrough at code %2d: gm %.1f uA/V (%.1f by K'(W/L)Vds1); undummied S2 on the gate NMOS %+.2f mV, PMOS %+.2f mV, net %+.2f mV, %+.1f nA; S2' through the attenuator NMOS %+.3f mV, PMOS %+.3f mV, net %+.3f mV, %+.2f nA" \
                $code [expr {[dict get $feed gm] * 1e6}] [expr {[dict get $feed gm_equation] * 1e6}] \
                [expr {[dict get $feed step_direct_n] * 1e3}] [expr {[dict get $feed step_direct_p] * 1e3}] \
                [expr {[dict get $feed step_direct] * 1e3}] [nano [dict get $feed current_direct]] \
                [expr {[dict get $feed step_fine_n] * 1e3}] [expr {[dict get $feed step_fine_p] * 1e3}] \
                [expr {[dict get $feed step_fine] * 1e3}] [nano [dict get $feed current_fine]]]
        }
        set hold_branches [branches [dict get $point hold $codes $high] $design]
        set track_branches [branches [lindex $track $codes] $design]
        set held [expr {$codes * $lsb}]
        set hold_total [expr {2 * ([dict get $hold_branches sink] + [dict get $hold_branches regulating]) + $held + [dict get $hold_branches bias]}]
        set track_total [expr {2 * ([dict get $track_branches sink] + [dict get $track_branches regulating] + [dict get $track_branches input]) + [dict get $track_branches bias]}]
        lappend lines "Current of the pair in uA: two sinks J, two regulating amplifiers, two input amplifiers, held output, three bias units of the bench's diodes"
        lappend lines [format "  hold  %6.2f %6.2f %6.2f %6.2f %6.2f  total %6.2f" [expr {2e6 * [dict get $hold_branches sink]}] \
            [expr {2e6 * [dict get $hold_branches regulating]}] 0.0 [expr {$held * 1e6}] [expr {1e6 * [dict get $hold_branches bias]}] [expr {$hold_total * 1e6}]]
        lappend lines [format "  track %6.2f %6.2f %6.2f %6.2f %6.2f  total %6.2f, less the bitline current" [expr {2e6 * [dict get $track_branches sink]}] \
            [expr {2e6 * [dict get $track_branches regulating]}] [expr {2e6 * [dict get $track_branches input]}] 0.0 \
            [expr {1e6 * [dict get $track_branches bias]}] [expr {$track_total * 1e6}]]
    }
    lappend lines "" [format "Least saturation margin of all: %.3f V, %s at %s in %s" [lindex $worst_margin 0] \
        [lindex $worst_margin 1] [label [lindex $worst_margin 2]] [lindex $worst_margin 3]]
    return "[join $lines \n]\n"
}

# ==========================================================================
# bench
# ==========================================================================

# Codes of the readout order: 16, 0, 15, 1 and so on to 8, then 16 again
proc si_pair::code_order {codes} {
    set result {}
    for {set k 0} {$k <= $codes / 2} {incr k} {
        foreach code [list [expr {$codes - $k}] $k] {
            if {$code ni $result} {
                lappend result $code
            }
        }
    }
    return [concat $result $codes]
}

# Output pairs of one hold, each read at the end of its quarter
proc si_pair::output_pairs {design} {
    lassign [dict get $design pair_outputs] low high
    return [list [list $low $low] [list $high $high] [list $high $low] [list $low $high]]
}

# Times in ns of every edge and reading. Each sample tracks, opens S2, S2'
# and closes the output in turn, opens S1 and releases the bitline current
# 5 ns later. The first sample starts from tracking at code 0.
proc si_pair::schedule {design} {
    set codes [dict get $design codes]
    foreach key {diode track fine gap read} {
        set $key [expr {[dict get $design pair_$key] * 1e9}]
    }
    lassign [dict get $design pair_outputs] low high
    set samples {}
    foreach code [code_order $codes] {
        lappend samples [list $code pairs]
    }
    lappend samples [list $codes droop_low] [list $codes droop_high]

    set time 0.0
    set edges [dict create S1 {} SO {} S2 {} S2F {} SD {} EN {} IBL {} OUTP {} OUTN {}]
    set rows {}
    set first 1
    foreach sample $samples {
        lassign $sample code kind
        if {!$first} {
            dict lappend edges S1 $time 1
            dict lappend edges SO [expr {$time + 2}] 0
            dict lappend edges S2 [expr {$time + 3}] 1
            dict lappend edges S2F [expr {$time + 3}] 1
            dict lappend edges EN [expr {$time + 3}] 1
        }
        set start [expr {$time + 3}]
        dict lappend edges IBL $start $code
        dict lappend edges SD $start 1 [expr {$start + $diode}] 0
        set coarse [expr {$start + $track}]
        set opened [expr {$coarse + $fine}]
        set closed [expr {$opened + $gap}]
        set released [expr {$closed + $gap}]
        dict lappend edges S2 $coarse 0
        dict lappend edges S2F $opened 0
        dict lappend edges EN [expr {$opened + 1}] 0
        dict lappend edges SO $closed 1
        dict lappend edges S1 $released 0
        dict lappend edges IBL [expr {$released + 5}] 0
        set readings {}
        switch -- $kind {
            pairs {
                foreach pair [output_pairs $design] quarter {1 2 3 4} {
                    set from [expr {$closed + $read * ($quarter - 1) / 4.0}]
                    if {$quarter > 1} {
                        dict lappend edges OUTP $from [lindex $pair 0]
                        dict lappend edges OUTN $from [lindex $pair 1]
                    } else {
                        dict lappend edges OUTP [expr {$closed - 1}] [lindex $pair 0]
                        dict lappend edges OUTN [expr {$closed - 1}] [lindex $pair 1]
                    }
                    lappend readings [list $pair [expr {$closed + $read * $quarter / 4.0}]]
                }
            }
            droop_low - droop_high {
                set other [expr {$kind eq "droop_low" ? $low : $high}]
                dict lappend edges OUTP [expr {$closed - 1}] $low
                dict lappend edges OUTN [expr {$closed - 1}] $other
                lappend readings [list [list $low $other] [expr {$closed + $read / 5.0}]] \
                    [list [list $low $other] [expr {$closed + $read}]]
            }
        }
        lappend rows [dict create code $code kind $kind average [list [expr {$start + 0.75 * $track}] $coarse] \
            readings $readings]
        set time [expr {$closed + $read + 5}]
        set first 0
    }
    return [dict create edges $edges samples $rows end [expr {$time + 5}]]
}

# A piecewise-linear source from {time level} edges, each taking 1 ns
proc si_pair::pwl {edges start scale {invert 0}} {
    set level $start
    set points [list 0 [level_text $level $scale $invert]]
    foreach {time next} $edges {
        lappend points [format %.2fn $time] [level_text $level $scale $invert] \
            [format %.2fn [expr {$time + 1}]] [level_text $next $scale $invert]
        set level $next
    }
    return "pwl([join $points { }])"
}

proc si_pair::level_text {level scale invert} {
    if {$scale eq "vdd"} {
        return [expr {($level != $invert) ? "{vdd}" : 0}]
    }
    return [format %.6g [expr {$level * $scale}]]
}

# ---------------------------------------------------------------- measures
# Control lines that pick the worst of several expressions into a vector
proc si_pair::worst_of {name expressions} {
    set lines [list "let $name = 0"]
    foreach expression $expressions {
        lappend lines "let value = $expression" "if value > $name" "  let $name = value" "end"
    }
    return $lines
}

# Every figure of the bench from the readings of the schedule. H is the
# current out of OUTP less the current out of OUTN, I_BL the current out of
# the bitline averaged over the last quarter of tracking, and the LSB that
# of each output pair, (H(16) - H(0)) / 16 with the first sample of 16.
proc si_pair::measures {design schedule} {
    set codes [dict get $design codes]
    set lsb [dict get $design lsb]
    set full [expr {$codes * $lsb}]
    set lines {}
    set held {}
    set memory {}
    set reference {}
    set droops {}
    set first {}
    set zero {}
    set index 0
    foreach sample [dict get $schedule samples] {
        incr index
        lassign [dict get $sample average] from to
        lappend lines [format "meas tran bitline%d avg i(vbitline) from=%.2fn to=%.2fn" $index $from $to]
        set reading 0
        foreach item [dict get $sample readings] {
            lassign $item pair time
            incr reading
            set name s${index}r$reading
            lappend lines [format "meas tran %sp find i(voutp) at=%.2fn" $name $time] \
                [format "meas tran %sn find i(voutn) at=%.2fn" $name $time] "let ${name} = ${name}p - ${name}n"
        }
        set code [dict get $sample code]
        if {[dict get $sample kind] eq "pairs"} {
            for {set r 1} {$r <= $reading} {incr r} {
                lappend held "abs(s${index}r$r - bitline$index)"
                lappend memory "abs(s${index}r${r}p - bitline$index)"
                lappend reference "abs(s${index}r${r}n)"
            }
            if {$code == $codes && $first eq ""} {
                set first $index
            }
            if {$code == 0 && $zero eq ""} {
                set zero $index
            }
        } else {
            lappend droops "abs(s${index}r2 - s${index}r1)"
        }
    }
    if {$first eq "" || $zero eq ""} {
        error "the schedule samples neither code 0 nor code $codes"
    }

    # ------------------------------------------------------------ linearity
    set offsets {}
    set inl {}
    set pairs [llength [output_pairs $design]]
    for {set r 1} {$r <= $pairs} {incr r} {
        lappend lines "let lsb$r = (s${first}r$r - s${zero}r$r) / $codes"
        lappend offsets "abs(s${zero}r$r) / lsb$r"
        set index 0
        foreach sample [dict get $schedule samples] {
            incr index
            if {[dict get $sample kind] eq "pairs"} {
                lappend inl "abs(s${index}r$r - s${zero}r$r - [dict get $sample code] * lsb$r) / lsb$r"
            }
        }
    }
    lappend lines {*}[worst_of held $held] {*}[worst_of memory $memory] {*}[worst_of reference $reference] \
        {*}[worst_of droop $droops] {*}[worst_of offset $offsets] {*}[worst_of inl $inl]
    foreach {figure expression} [list \
        held_error_pct      "held / $full * 100" \
        memory_error_pct    "memory / $full * 100" \
        reference_error_pct "reference / $full * 100" \
        offset_lsb          offset \
        inl_lsb             inl \
        droop_pct           "droop / $full * 100"] {
        lappend lines "let $figure = $expression" "echo \"$figure = \$&$figure\""
    }
    return $lines
}

# ---------------------------------------------------------------- bench
# The bench drives the pair from ideal sources: the bitline current, the
# phases, the output levels and the bias currents into kit-device diodes
# that stand in for the bias cell. The reference cell's input carries the
# bitline's capacitance.
proc si_pair::bench {sizes design} {
    set schedule [schedule $design]
    set edges [dict get $schedule edges]
    set unit [dict get $design pair_bias_unit]
    set cap [dict get $design pair_bitline_cap]
    lassign [lindex [output_pairs $design] 0] outp outn
    set sources [list \
        vvdd     VDD    0 "{vdd}" \
        vvref    VREF   0 "{vdd-[dict get $design pair_vds1]}" \
        vvbl     VBL    0 [dict get $design vbl] \
        voutp    OUTP   0 [pwl [dict get $edges OUTP] $outp 1] \
        voutn    OUTN   0 [pwl [dict get $edges OUTN] $outn 1] \
        vbitline BL     BLI 0]
    foreach {phase start} {S2 1 S2F 1 SD 0 S1 1 SO 0} {
        lappend sources v[string tolower $phase] $phase 0 [pwl [dict get $edges $phase] $start vdd] \
            v[string tolower $phase]b ${phase}B 0 [pwl [dict get $edges $phase] $start vdd 1]
    }
    lappend sources ven EN 0 [pwl [dict get $edges EN] 1 vdd] venb ENB 0 [pwl [dict get $edges EN] 1 vdd 1]

    set instances {}
    foreach {name plus minus value} $sources {
        lappend instances [dict create name $name symbol devices/vsource.sym \
            props [list value $value] pins [list p $plus m $minus]]
    }
    foreach {name plus minus value} [list \
            ibitline BLI 0  [pwl [dict get $edges IBL] 0 [dict get $design lsb]] \
            ibn      VDD NB $unit \
            ibc      VDD NC $unit \
            ibp      PB  0  $unit] {
        lappend instances [dict create name $name symbol devices/isource.sym \
            props [list value $value] pins [list p $plus m $minus]]
    }
    foreach {name net} {cbitline BL creference BLR} {
        lappend instances [dict create name $name symbol devices/capa.sym \
            props [list value $cap m 1] pins [list p $net m 0]]
    }
    foreach {name role type drain bulk} {xbn bias_n nmos NB 0 xbc bias_cascode nmos NC 0 xbp bias_p pmos PB VDD} {
        set size [dict get $sizes $role]
        set model sg13_lv_$type
        lappend instances [dict create name $name symbol sg13g2_pr/$model.sym \
            props [list w [dict get $size w]u l [dict get $size l]u ng 1 m 1 model $model] \
            pins [list D $drain G $drain S [expr {$type eq "pmos" ? "VDD" : 0}] B $bulk]]
    }
    set pins {}
    foreach port [lmap port $::si_pair::pair_ports {lindex $port 0}] {
        lappend pins $port [expr {$port eq "VSS" ? 0 : $port}]
    }
    lappend instances [dict create name x1 symbol si_pair.sym props {} pins $pins]

    # ------------------------------------------------------------ control
    # KLU solves the extracted pair's RC network about five times faster
    # than the default sparse solver.
    set end [dict get $schedule end]
    set measures [concat [list ".param vdd=[dict get $design vdd]" \
        ".option method=gear reltol=1e-4 klu" \
        ".control" [format "tran 0.1n %.2fn 0 2n" $end]] [measures $design $schedule] [list ".endc"]]
    set models ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ"
    return [dict create instances $instances code [list [list models $models] [list measures [join $measures \n]]] \
        schedule $schedule]
}

# ==========================================================================
# schematics
# ==========================================================================

# Sheet positions {x y rotation flip} by function, spread on the sheet by
# 1.5 across and 1.3 down: the input amplifier on
# the left, its output stage and Miller capacitor, the switches of the gate
# with their dummies and C2, the memory column from VDD to VSS, the bitline
# and output switches, and the regulating amplifier on the right. The PMOS
# half of each transmission gate is mirrored so that both gates face out.
namespace eval si_pair {
    variable places {
        MIE   {-1480 -480 0 0}   MCP   {-1340 -480 0 0}   MPP   {-1200 -480 0 0}   MPP2  {-1060 -480 0 0}
        MIT   {-1480 -340 0 0}
        MIA   {-1560 -200 0 0}   MIB   {-1400 -200 0 0}
        MNA   {-1560  120 0 0}   MNB   {-1400  120 0 0}   MNB2  {-1200  120 0 0}   MNA2  {-1060  120 0 0}
        MCN   {-1660  280 0 0}
        CIN   { -900 -200 0 0}
        MDN   { -760 -200 0 0}   MDP   { -620 -200 0 1}
        M2N   { -760  -40 0 0}   M2P   { -620  -40 0 1}   MD2N  { -460  -40 0 0}   MD2P  { -320  -40 0 1}
        MFN   { -760  120 0 0}   MFP   { -620  120 0 1}   MDFN  { -460  120 0 0}   MDFP  { -320  120 0 1}
        C2    { -180   40 0 0}   C1    { -180  200 0 0}
        M1    {  -40 -480 0 0}   M2    {  -40 -340 0 0}   MJC   {  -40  120 0 0}   MJ    {  -40  280 0 0}
        MON   {  120 -200 0 0}   MOP   {  260 -200 0 1}
        M1N   {  120  -40 0 0}   M1P   {  260  -40 0 1}
        MKN   {  120  120 0 0}   MKP   {  260  120 0 1}
        MF1   {  440 -340 0 0}   MF2   {  600 -340 0 0}   MF1S  {  440  280 0 0}   MF2S  {  600  280 0 0}
        MLA   {  760 -480 0 0}   MLB   {  920 -480 0 0}   MS    { 1080 -480 0 0}
        MRA   {  760  -40 0 0}   MRB   {  920  -40 0 0}   MRT   {  840  280 0 0}   MSL   { 1080  280 0 0}
        CC    { 1220 -200 0 0}   MZN   { 1220  -40 0 0}   MZP   { 1360  -40 0 1}
    }
    variable symbols {nmos sg13g2_pr/sg13_lv_nmos.sym pmos sg13g2_pr/sg13_lv_pmos.sym cap sg13g2_pr/cap_cmim.sym}
}

proc si_pair::instance_props {type size} {
    variable models
    if {$type eq "cap"} {
        return [list model cap_cmim w [format %.8g [expr {[dict get $size w] * 1e-6}]] \
            l [format %.8g [expr {[dict get $size l] * 1e-6}]] m 1 spiceprefix X]
    }
    set props [list w [dict get $size w]u l [dict get $size l]u]
    foreach key {ng m} {
        lappend props $key [expr {[dict exists $size $key] ? [dict get $size $key] : 1}]
    }
    return [concat $props [list model [dict get $models $type]]]
}

# Ports of a sheet down its left edge for inputs, the right for the rest
proc si_pair::sheet_ports {ports left right top} {
    set result {}
    set inputs 0
    set others 0
    foreach port $ports {
        lassign $port name direction
        if {$direction eq "in"} {
            lappend result [list $name $direction $left [expr {$top + 40 * $inputs}]]
            incr inputs
        } else {
            lappend result [list $name $direction $right [expr {$top + 40 * $others}]]
            incr others
        }
    }
    return $result
}

proc si_pair::cell_schematic {sizes} {
    variable devices
    variable places
    variable symbols
    variable cell_ports
    set instances {}
    foreach {name role type a b c d} $devices {
        if {![dict exists $places $name]} {
            error "si_pair has no sheet position for $name"
        }
        lassign [dict get $places $name] x y rotation flip
        set x [expr {round($x * 1.5 / 10) * 10}]
        set y [expr {round($y * 1.3 / 10) * 10}]
        set pins [expr {$type eq "cap" ? [list c0 $a c1 $b] : [list D $a G $b S $c B $d]}]
        lappend instances [dict create name $name symbol [dict get $symbols $type] \
            props [instance_props $type [dict get $sizes $role]] pins $pins \
            at [list $x $y] orient [list $rotation $flip]]
    }
    return [dict create ports [sheet_ports $cell_ports -2800 2300 -640] instances $instances]
}

# The memory cell and the reference cell, side by side on the shared lines,
# with the dummy units at the ends of the memory group, held off
proc si_pair::pair_schematic {sizes} {
    variable cell_ports
    variable pair_ports
    variable symbols
    set memory [dict get $sizes memory]
    set dummy [dict create w [dict get $memory w] l [dict get $memory l] ng 1 m 2]
    set instances [list [dict create name MDM symbol [dict get $symbols pmos] \
        props [instance_props pmos $dummy] pins {D VDD G VDD S VDD B VDD} at {280 400} orient {0 0}]]
    foreach {name bitline output x} {xmem BL OUTP 0 xref BLR OUTN 560} {
        set pins {}
        foreach port $cell_ports {
            set port [lindex $port 0]
            set map [dict create B $bitline O $output]
            lappend pins $port [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
        }
        lappend instances [dict create name $name symbol si_cell.sym props {} pins $pins \
            at [list $x 0] orient {0 0}]
    }
    return [dict create ports [sheet_ports $pair_ports -400 800 -200] instances $instances]
}

# ---------------------------------------------------------------- bench deck
# The bench as one deck for the tool's own runs, with the pair's netlist
# written here. A memory text given replaces the subcircuit of the memory
# cell alone, named si_memory, as a fault of that cell needs.
proc si_pair::bench_deck {sizes design condition {memory {}}} {
    variable pair_ports
    lassign $condition corner temp vdd
    set bench [bench $sizes $design]
    set lines [list "si_pair bench, [label $condition]" ".lib cornerMOSlv.lib mos_$corner" \
        ".lib cornerCAP.lib [cap_corner $corner]" ".temp $temp"]
    foreach instance [dict get $bench instances] {
        set name [dict get $instance name]
        set pins [dict get $instance pins]
        set props [dict get $instance props]
        switch -- [dict get $instance symbol] {
            devices/vsource.sym - devices/isource.sym - devices/capa.sym {
                lappend lines "$name [dict get $pins p] [dict get $pins m] [dict get $props value]"
            }
            si_pair.sym {
                lappend lines "$name [join [lmap port $pair_ports {dict get $pins [lindex $port 0]}]] si_pair"
            }
            default {
                lappend lines "$name [dict get $pins D] [dict get $pins G] [dict get $pins S] [dict get $pins B] \
                    [dict get $props model] w=[dict get $props w] l=[dict get $props l] ng=1 m=1"
            }
        }
    }
    set cell [subckt si_cell $sizes]
    if {$memory eq ""} {
        set memory [string map {".subckt si_cell " ".subckt si_memory " ".ends si_cell" ".ends si_memory"} $cell]
    }
    lappend lines $cell $memory ".subckt si_pair [join [lmap port $pair_ports {lindex $port 0}]]"
    foreach {name bitline output model} {xmem BL OUTP si_memory xref BLR OUTN si_cell} {
        set nets [lrange [split [cell_instance $name $bitline $output] " "] 1 end-1]
        lset nets end VSS
        lappend lines "$name [join $nets] $model"
    }
    lappend lines ".ends si_pair"
    foreach block [dict get $bench code] {
        if {[lindex $block 0] eq "measures"} {
            lappend lines [string map [list ".param vdd=[dict get $design vdd]" ".param vdd=$vdd"] [lindex $block 1]]
        }
    }
    lappend lines ".end"
    return [join $lines \n]
}

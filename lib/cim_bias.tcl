# ==========================================================================
# cim_bias.tcl  sizes the read-out's bias cell: VBN driver, references, power-down
# ==========================================================================
package provide trumirror::cim_bias 1.0
package require trumirror::ngspice
package require trumirror::oppoint
package require trumirror::si_pair

namespace eval cim_bias {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    variable ports {
        {IREF   in}    {PD     in}    {SAMPLE in}    {VBN    out}   {VBL    out}
        {VREF   out}   {NB     out}   {NC     out}   {PB     out}   {PRM    out}
        {PRR    out}   {DUMP   inout} {VDDC   inout} {VSSC   inout} {VDD    inout}
        {VSS    inout}
    }

    # name, role, type, then drain gate source bulk, or the two plates of a
    # capacitor with the top plate first and two empty fields.
    variable devices {
        MLI1  gate_n        nmos PDB   PD     VSS   VSS
        MLI2  gate_p        pmos PDB   PD     VDD   VDD
        MLN1  stack_n       nmos SB    SAMPLE LNM   VSS
        MLN2  stack_n       nmos LNM   PDB    VSS   VSS
        MLN3  stack_p       pmos SB    SAMPLE VDD   VDD
        MLN4  stack_p       pmos SB    PDB    VDD   VDD
        MLN5  gate_p        pmos LNM   PDB    VDD   VDD
        MLI3  gate_n        nmos S     SB     VSS   VSS
        MLI4  gate_p        pmos S     SB     VDD   VDD
        MLH1  stack_n       nmos LHM   SB     VSS   VSS
        MLH2  stack_n       nmos HB    PDB    LHM   VSS
        MLH3  stack_p       pmos HB    SB     VDD   VDD
        MLH4  stack_p       pmos HB    PDB    VDD   VDD
        MLH5  gate_n        nmos H     HB     VSS   VSS
        MLH6  gate_p        pmos H     HB     VDD   VDD
        MLW1  latch_reset   nmos WK    H      VSS   VSS
        MLWC  latch_cap     nmos VSS   WK     VSS   VSS
        MLW2  gate_n        nmos WK    WKB    VSS   VSS
        MLW3  stack_p       pmos WK    WKB    LW1   VDD
        MLW4  stack_p       pmos LW1   H      VDD   VDD
        MLW5  gate_n        nmos WKB   PD     VSS   VSS
        MLW6  gate_n        nmos WKB   WK     VSS   VSS
        MLW7  stack_p       pmos WKB   WK     LW2   VDD
        MLW8  stack_p       pmos LW2   PD     VDD   VDD
        MLW9  gate_n        nmos LW2   PD     VSS   VSS
        MLE1  gate_n        nmos WKE   WKB    VSS   VSS
        MLE2  gate_n        nmos WKE   PD     VSS   VSS
        MLE3  stack_p       pmos WKE   PD     LE1   VDD
        MLE4  stack_p       pmos LE1   WKB    VDD   VDD
        MLE5  gate_n        nmos WKEB  WKE    VSS   VSS
        MLE6  gate_p        pmos WKEB  WKE    VDD   VDD
        MLD1  delay_n       nmos WKD1  WKE    VSS   VSS
        MLD2  delay_p       pmos WKD1  WKE    VDD   VDD
        MLD3  delay_n       nmos WKD   WKD1   VSS   VSS
        MLD4  delay_p       pmos WKD   WKD1   VDD   VDD
        MLD5  gate_n        nmos WKDB  WKD    VSS   VSS
        MLD6  gate_p        pmos WKDB  WKD    VDD   VDD
        MDV0  divider       pmos VSS   VSS    P1    P1
        MDV1  divider       pmos P1    P1     P2    P2
        MDV2  divider       pmos P2    P2     PRM   PRM
        MDV3  divider       pmos PRM   PRM    PRR   PRR
        MDV4  divider       pmos PRR   PRR    P5    P5
        MDV5  divider       pmos P5    P5     VDD   VDD
        MXP   preset_p      pmos IREF  PDB    PRR   VDD
        MC    cascode       nmos IREF  VC     R     VSS
        MRP   switch_n      nmos R     PD     VBL   VSS
        MRA1  unit          nmos R     VBN    RA1   VSS
        MRA2  unit          nmos RA1   VBN    RA2   VSS
        MRA3  unit          nmos RA2   VBN    RA3   VSS
        MRA4  unit          nmos RA3   VBN    VSS   VSS
        MRB1  unit          nmos R     VBN    RB1   VSS
        MRB2  unit          nmos RB1   VBN    RB2   VSS
        MRB3  unit          nmos RB2   VBN    RB3   VSS
        MRB4  unit          nmos RB3   VBN    VSS   VSS
        CX    loop_cap      cap  IREF  VSS    -     -
        CH    hold_cap      cap  XH    VSS    -     -
        MHS   preset_p      pmos XH    S      IREF  VDD
        MDS   drain_switch  pmos DS    WKEB   VDD   VDD
        MF    section       nmos DS    IREF   VBN   VSS
        MSK   section_sink  nmos VBN   NSS    VSS   VSS
        MKD   switch_p      pmos DK    PD     VDD   VDD
        MK    keeper        nmos DK    IREF   VBN   VSS
        MKS1  unit          nmos VBN   VBN    KS    VSS
        MKS2  unit          nmos KS    VBN    VSS   VSS
        MVC   clamp_n       nmos VBN   PD     VSS   VSS
        MCP1  unit          nmos PBD   VBN    CP1   VSS
        MCP2  unit          nmos CP1   VBN    CP2   VSS
        MCP3  unit          nmos CP2   VBN    CP3   VSS
        MCP4  unit          nmos CP3   VBN    VSS   VSS
        MPB   bias_p2       pmos PBD   PBD    VDD   VDD
        MPBS  switch_p      pmos PB    PD     PBD   VDD
        MPBP  preset_p      pmos PB    PDB    VDD   VDD
        MPBC  preset_p      pmos PBD   PDB    VDD   VDD
        MMNF  bias_p4       pmos NF    PB     VDD   VDD
        MNFS  switch_p      pmos NSS   WKEB   NF    VDD
        MNFC  preset_p      pmos NF    PDB    VDD   VDD
        MNSS  section_diode nmos NSS   NSS    VSS   VSS
        MMNB  bias_p        pmos NB    PB     VDD   VDD
        MNB   bias_n        nmos NB    NB     VSS   VSS
        MNBC  clamp_n       nmos NB    PD     VSS   VSS
        MMBB  boost_p       pmos BS    PB     VDD   VDD
        MBS1  boost_switch  pmos BF    WKDB   BS    VDD
        MBSC  preset_p      pmos BS    PDB    VDD   VDD
        MBD   boost_n       nmos BF    BF     VSS   VSS
        MBS2  boost_switch  nmos BF    WKE    NB    VSS
        MBS3  boost_switch  pmos NB    WKEB   BF    VDD
        MMNC  bias_p        pmos NC    PB     VDD   VDD
        MNC   bias_cascode  nmos NC    NC     VSS   VSS
        MNCC  clamp_n       nmos NC    PD     VSS   VSS
        MMCB  cboost_p      pmos CS    PB     VDD   VDD
        MCS1  cboost_feed   pmos CF    WKDB   CS    VDD
        MCSC  preset_p      pmos CS    PDB    VDD   VDD
        MCD   cboost_n      nmos CF    CF     VSS   VSS
        MCS2  cboost_switch nmos CF    WKE    NC    VSS
        MCS3  cboost_switch pmos NC    WKEB   CF    VDD
        MMVC  bias_half     pmos VC    PB     VDD   VDD
        MVCP  preset_p      pmos VC    PDB    PRR   VDD
        CVC   cascode_cap   cap  VC    VSS    -     -
        MVCT  switch_p      pmos VCD   PD     VC    VDD
        MVCC  clamp_n       nmos VCD   PD     VSS   VSS
        MVCD  cascode_copy  nmos VCD   VCD    VB0   VSS
        MVB1  vbl_diode     nmos VB0   VB0    VB1   VSS
        MVB2  vbl_diode     nmos VB1   VB0    VB2   VSS
        MVB3  stack_switch  nmos VB2   PDB    VSS   VSS
        MVF   cascode_copy  nmos VDD   VC     VBL   VSS
        MVFS  bias_n8       nmos VBL   NB     VSS   VSS
        MRR   ref_resistor  pmos VREF  VSS    VDD   VDD
        MRSW  switch_n      nmos VREF  PDB    RSD   VSS
        MRS   bias_cascode  nmos RSD   NC     VSS   VSS
        MDA1  dump_pair     nmos DG    DUMP   DT    VSS
        MDA2  dump_pair     nmos DM    VBL    DT    VSS
        MDE   switch_p      pmos DE    PD     VDD   VDD
        MDEC  clamp_n       nmos DE    PD     VSS   VSS
        MDL1  dump_load     pmos DG    DM     DE    VDD
        MDL2  dump_load     pmos DM    DM     DE    VDD
        MDT   dump_tail     nmos DT    NB     VSS   VSS
        MDTC  clamp_n       nmos DT    PD     VSS   VSS
        MDF   dump_follower nmos VDDC  DG     DUMP  VSS
        MDK   dump_sink     nmos DUMP  NB     VSSC  VSS
        MDGC  clamp_n       nmos DG    PD     VSS   VSS
        MDC   clamp_n       nmos DUMP  PD     VSS   VSS
    }

    # Roles kept at these sizes, in um. The unit source and its replica take
    # the bitcell's unit; the capacitors, the sections and the boosts come
    # from the design file; the reference resistor and the VBL diode are
    # chosen from operating points.
    variable fixed {
        gate_n        {w 0.3  l 0.13 ng 1 m 1}
        gate_p        {w 0.6  l 0.13 ng 1 m 1}
        stack_n       {w 0.6  l 0.13 ng 1 m 1}
        stack_p       {w 0.6  l 0.13 ng 1 m 1}
        latch_reset   {w 0.15 l 2    ng 1 m 1}
        latch_cap     {w 1    l 1    ng 1 m 1}
        delay_n       {w 0.15 l 1    ng 1 m 1}
        delay_p       {w 0.15 l 1    ng 1 m 1}
        divider       {w 1    l 1    ng 1 m 1}
        switch_n      {w 0.3  l 0.13 ng 1 m 1}
        switch_p      {w 1    l 0.13 ng 1 m 1}
        preset_p      {w 0.5  l 0.13 ng 1 m 1}
        clamp_n       {w 0.5  l 0.13 ng 1 m 1}
        stack_switch  {w 1    l 0.13 ng 1 m 1}
        cascode       {w 1    l 1    ng 1 m 1}
        drain_switch  {w 4    l 0.13 ng 1 m 1}
        section       {w 1    l 0.13 ng 1 m 1}
        section_sink  {w 2    l 0.3  ng 1 m 1}
        section_diode {w 2    l 0.3  ng 1 m 1}
        keeper        {w 1    l 0.13 ng 1 m 1}
        bias_p        {w 1    l 2    ng 1 m 1}
        bias_p2       {w 1    l 2    ng 1 m 2}
        bias_p4       {w 1    l 2    ng 1 m 4}
        bias_half     {w 0.5  l 2    ng 1 m 1}
        bias_n        {w 1    l 4    ng 1 m 1}
        bias_n8       {w 1    l 8    ng 1 m 1}
        bias_cascode  {w 0.25 l 8    ng 1 m 1}
        boost_p       {w 1    l 2    ng 1 m 1}
        boost_n       {w 1    l 4    ng 1 m 1}
        boost_switch  {w 0.3  l 0.13 ng 1 m 1}
        cboost_p      {w 1    l 2    ng 1 m 1}
        cboost_n      {w 0.25 l 8    ng 1 m 1}
        cboost_feed   {w 2    l 0.13 ng 1 m 1}
        cboost_switch {w 1    l 0.13 ng 1 m 1}
        cascode_copy  {w 0.15 l 1.2  ng 1 m 1}
        dump_pair     {w 4    l 4    ng 1 m 1}
        dump_load     {w 2    l 8    ng 1 m 1}
        dump_tail     {w 1    l 4    ng 1 m 2}
        dump_follower {w 20   l 0.13 ng 1 m 1}
        dump_sink     {w 1    l 4    ng 1 m 4}
    }

    # Roles that work in their linear region, or as switches, by design
    variable linear {gate_n gate_p stack_n stack_p latch_reset latch_cap delay_n delay_p switch_n switch_p
        preset_p clamp_n stack_switch drain_switch boost_switch cboost_feed cboost_switch
        ref_resistor}
}

# ==========================================================================
# sizes
# ==========================================================================

proc cim_bias::role_sizes {design unit density} {
    variable fixed
    set sizes [dict create]
    dict for {role size} $fixed {
        dict set sizes $role $size
    }
    # The replica and the copy are the bitcell's unit source, one segment a device.
    if {[dict get $unit segments] != 2} {
        error "cim_bias draws the unit source as two segments, the sizes hold [dict get $unit segments]"
    }
    dict set sizes unit [dict create w [dict get $unit w] l [dict get $unit l] ng 1 m 1]
    dict set sizes section m [expr {int([dict get $design bias_sections])}]
    dict set sizes section_sink m [expr {int([dict get $design bias_sections])}]
    dict set sizes boost_p m [expr {int([dict get $design bias_boost])}]
    dict set sizes boost_n m [expr {int([dict get $design bias_boost])}]
    dict set sizes cboost_p m [expr {int([dict get $design bias_cascode_boost])}]
    dict set sizes cboost_n m [expr {int([dict get $design bias_cascode_boost])}]
    foreach {role key} {loop_cap bias_loop_cap hold_cap bias_hold_cap cascode_cap bias_cascode_cap} {
        set side [si_pair::mim_side [dict get $design $key] $density]
        dict set sizes $role [dict create w $side l $side]
    }
    return $sizes
}

# Series segments of at most the kit's 10 um for a length
proc cim_bias::segments {length} {
    set count [expr {int(ceil($length / 10.0 - 1e-9))}]
    return [list $count [expr {$length / double($count)}]]
}

# One deck a condition: every reference-resistor and VBL-diode candidate at
# its current, and the replica, a section and a unit line at the unit
# current, printed as '@fig NAME VALUE'.
proc cim_bias::study_deck {design sizes condition replica} {
    lassign $condition corner temp vdd
    set unit [dict get $design pair_bias_unit]
    set iref [dict get $design lsb]
    set vbl [dict get $design vbl]
    set u [dict get $sizes unit]
    set usize "w=[dict get $u w]u l=[dict get $u l]u"
    set lines [list "cim_bias study, [si_pair::label $condition]" \
        ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" "vvdd VDD 0 $vdd"]
    set prints {}
    foreach length [dict get $design bias_ref_lengths] {
        set tag [string map {. p} $length]
        lappend lines "ir$tag R$tag 0 $unit" "xr$tag R$tag 0 VDD VDD sg13_lv_pmos w=0.15u l=${length}u"
        lappend prints "let value = $vdd - v(R$tag)" "echo \"@fig vds1.$tag \$&value\""
    }
    foreach length [dict get $design bias_vbl_lengths] {
        set tag [string map {. p} $length]
        lassign [segments $length] count piece
        lappend lines "il$tag 0 L$tag [expr {$iref / 8.0}]"
        set top L$tag
        for {set k 1} {$k <= $count} {incr k} {
            set bottom [expr {$k == $count ? 0 : "L${tag}_$k"}]
            lappend lines "xl${tag}_$k $top L$tag $bottom 0 sg13_lv_nmos w=0.15u l=[format %.4g $piece]u"
            set top $bottom
        }
        lappend prints "let value = v(L$tag)" "echo \"@fig vbl.$tag \$&value\""
    }
    # The unit line's gate capacitance at the replica's VBN, drain at VBL
    lappend lines "vg G 0 [dict get $replica vgs]" "vd RD 0 $vbl" \
        "xr1 RD G RM 0 sg13_lv_nmos $usize" "xr2 RM G 0 0 sg13_lv_nmos $usize"
    lappend prints "let value = @n.xr1.nsg13_lv_nmos\[cgg\] + @n.xr2.nsg13_lv_nmos\[cgg\]" \
        "echo \"@fig cunit \$&value\""

    # The dump regulator's half circuit: a pair device on VBL over its load
    # diode at half the tail, and the follower at both ends of its current,
    # drain on its gate and source at VBL
    set half [expr {[dict get $sizes dump_tail m] * $unit / 2.0}]
    set standing [expr {[dict get $sizes dump_sink m] * $unit}]
    set full [expr {[dict get $design codes] * $iref + $standing}]
    lappend lines "vdv DV 0 $vbl" "ida DS 0 $half" \
        "xda DM DV DS 0 sg13_lv_nmos [size_text [dict get $sizes dump_pair]]" \
        "xdl DM DM VDD VDD sg13_lv_pmos [size_text [dict get $sizes dump_load]]"
    foreach {tag current} [list code16 $standing code0 $full] {
        lappend lines "if$tag VDD F$tag $current" \
            "xf$tag F$tag F$tag DV 0 sg13_lv_nmos [size_text [dict get $sizes dump_follower]]"
        lappend prints "let value = v(F$tag)" "echo \"@fig gate.$tag \$&value\""
    }
    foreach {name expression} {
        vdm   v(DM)
        gma   @n.xda.nsg13_lv_nmos[gm]
        gdsa  @n.xda.nsg13_lv_nmos[gds]
        gdsl  @n.xdl.nsg13_lv_pmos[gds]
    } {
        lappend prints "let value = $expression" "echo \"@fig $name \$&value\""
    }
    set control [concat .control op $prints .endc]
    return [join [concat $lines $control .end] \n]
}

proc cim_bias::size {design unit} {
    set density [si_pair::mim_density]
    set sizes [role_sizes $design $unit $density]
    set conditions [si_pair::conditions $design]

    # The replica at IREF with its drain at VBL, and one section at the unit
    # current across VDD less VBN, from single-device operating points
    set u [dict get $sizes unit]
    set s [dict get $sizes section]
    set points [list [dict create type nmos w [dict get $u w] l [dict get $u l] segments 2 \
        vds [dict get $design vbl] id [dict get $design lsb]]]
    set tables [oppoint::tables [lmap c $conditions {lrange $c 0 1}] $points]
    set sections {}
    foreach condition $conditions table $tables {
        set vbn [dict get [lindex $table 0] vgs]
        lappend sections [list [dict create type nmos w [dict get $s w] l [dict get $s l] \
            vds [expr {[lindex $condition 2] - $vbn}] id [dict get $design lsb]]]
    }
    set section_tables [oppoint::tables_each [lmap c $conditions {lrange $c 0 1}] $sections]
    set jobs {}
    foreach condition $conditions table $tables {
        lassign $condition corner temp
        lappend jobs "bias-$corner-[string map {- m} $temp]" [study_deck $design $sizes $condition [lindex $table 0]]
    }
    set results [ngspice::run_all $jobs]
    set rows {}
    foreach condition $conditions table $tables section $section_tables {
        lassign $condition corner temp
        set figures [dict get $results "bias-$corner-[string map {- m} $temp]"]
        dict set figures condition $condition
        dict set figures vbn [dict get [lindex $table 0] vgs]
        dict set figures gm [dict get [lindex $table 0] gm]
        dict set figures gsec [dict get [lindex $section 0] gm]
        lappend rows $figures
    }

    # The reference resistor and the VBL diode nearest their targets at tt, 27 C
    set typical [lsearch -inline -index 1 [lmap row $rows {list $row [lrange [dict get $row condition] 0 1]}] {tt 27}]
    if {$typical eq ""} {
        error "cim_bias sizes at tt, 27 C, which the design's corners and temperatures do not hold"
    }
    set typical [lindex $typical 0]
    set chosen [dict create]
    foreach {role list key target} [list ref_resistor bias_ref_lengths vds1 [dict get $design pair_vds1] \
            vbl_diode bias_vbl_lengths vbl [dict get $design vbl]] {
        set best {}
        foreach length [dict get $design $list] {
            set value [dict get $typical $key.[string map {. p} $length]]
            set distance [expr {abs($value - $target)}]
            if {$best eq "" || $distance < [lindex $best 1]} {
                set best [list $length $distance]
            }
        }
        dict set chosen $role [lindex $best 0]
    }
    dict set sizes ref_resistor [dict create w 0.15 l [dict get $chosen ref_resistor] ng 1 m 1]
    lassign [segments [dict get $chosen vbl_diode]] count piece
    if {$count != 2} {
        error "cim_bias draws the VBL diode as two segments, the chosen length [dict get $chosen vbl_diode] um needs $count"
    }
    dict set sizes vbl_diode [dict create w 0.15 l [format %.4g $piece] ng 1 m 1]

    # Predictions at each point
    # The loop node is the IREF pin, so the pin's capacitance outside the block adds to CX.
    set loop [expr {[si_pair::mim_capacitance [dict get $sizes loop_cap w] $density] + [dict get $design bias_pin_cap]}]
    set predictions {}
    foreach row $rows {
        set gm [dict get $row gm]
        set line [expr {([dict get $design codes] * 2 + 2 + 2) * [dict get $row cunit] / 2.0}]
        set gsec [expr {[dict get $row gsec] * ([dict get $design bias_sections] + 1)}]
        lappend predictions [dict create condition [dict get $row condition] \
            vds1 [dict get $row vds1.[string map {. p} [dict get $chosen ref_resistor]]] \
            vbl [dict get $row vbl.[string map {. p} [dict get $chosen vbl_diode]]] \
            vbn [dict get $row vbn] gm $gm line $line \
            loop_tau [expr {$loop / $gm}] line_tau [expr {$line / $gsec}] \
            diode_tau [expr {$line / $gm}] \
            gap_code0 [dump_gap $row code0] gap_code16 [dump_gap $row code16]]
    }
    return [dict create sizes $sizes rows $rows chosen $chosen predictions $predictions \
        currents [currents $design]]
}

# The dump line's level less VBL, and so the gap between a unit's drain on
# the dump path and on the bitline path, whose drops are equal device for
# device: the systematic offset of the regulator's pair. The load and pair
# devices on the output side stand at the follower's gate, those on the
# diode side at the diode's level. At code 0 every unit is dumped, at code
# 16 the follower carries the standing sink alone.
proc cim_bias::dump_gap {row state} {
    set conductance [expr {[dict get $row gdsa] + [dict get $row gdsl]}]
    return [expr {$conductance * ([dict get $row vdm] - [dict get $row gate.$state]) / [dict get $row gma]}]
}

# The cell's own supply current in each phase, from the unit and bias
# currents of its branches: IREF is counted apart, as the bench does. The
# sections and their sink line run in the first track after power-down only.
proc cim_bias::currents {design} {
    set iref [dict get $design lsb]
    set unit [dict get $design pair_bias_unit]
    set sections [dict get $design bias_sections]

    # PB copy at two units, keeper sink at one LSB, NB and NC feeds, VC feed and VBL follower, VREF,
    # dump amplifier
    set always [expr {2 * $unit + $iref + 2 * $unit + 0.5 * $unit + 0.5 * $unit + $unit + 2 * $unit}]
    set wake [expr {$always + $sections * $iref + 4 * $unit \
        + ([dict get $design bias_boost] + [dict get $design bias_cascode_boost]) * $unit}]
    return [dict create hold $always track $always wake $wake iref $iref]
}

# ==========================================================================
# report
# ==========================================================================

# One line a point of a figure over the candidate lengths, in mV
proc cim_bias::candidate_table {result lengths key} {
    set lines [list [format "%-16s %s" point [join [lmap l $lengths {format "L=%-6s" $l}] " "]]]
    foreach row [dict get $result rows] {
        lappend lines [format "%-16s %s" [si_pair::label [dict get $row condition]] \
            [join [lmap l $lengths {format "%-8.1f" [expr {1e3 * [dict get $row $key.[string map {. p} $l]]}]}] " "]]
    }
    return $lines
}

proc cim_bias::report {design result} {
    set lines {}
    lappend lines "Sizing report of cim_bias, written by trumirrorsizer size" ""
    lappend lines "Reference resistor (0.15 um PMOS, gate at VSS) at one bias unit: VDD - VREF in mV"
    lappend lines {*}[candidate_table $result [dict get $design bias_ref_lengths] vds1]
    lappend lines "chosen L = [dict get $result chosen ref_resistor] um, nearest [dict get $design pair_vds1] V at tt, 27 C" ""
    lappend lines "VBL diode (0.15 um NMOS, two segments) at an eighth of IREF: VBL in mV"
    lappend lines {*}[candidate_table $result [dict get $design bias_vbl_lengths] vbl]
    lappend lines "chosen L = [dict get $result chosen vbl_diode] um, nearest [dict get $design vbl] V at tt, 27 C" ""
    lappend lines "Predictions: replica at IREF with its drain at VBL, the VBN line of 16 cells, the replica and its copy"
    lappend lines [format "%-16s %8s %9s %9s %10s %10s %11s" point VBN_V gm_uA/V line_pF loop_ns line_ns diode_ns]
    foreach p [dict get $result predictions] {
        lappend lines [format "%-16s %8.3f %9.2f %9.3f %10.1f %10.1f %11.1f" [si_pair::label [dict get $p condition]] \
            [dict get $p vbn] [expr {1e6 * [dict get $p gm]}] [expr {1e12 * [dict get $p line]}] \
            [expr {1e9 * [dict get $p loop_tau]}] [expr {1e9 * [dict get $p line_tau]}] \
            [expr {1e9 * [dict get $p diode_tau]}]]
    }
    lappend lines "" "loop_ns: the loop capacitor and the IREF pin's capacitance outside the block over the replica's gm."
    lappend lines "line_ns: the line over the gm of the sections and the keeper."
    lappend lines "diode_ns: the line over the replica's gm, the plain diode of design review R10."
    lappend lines "" "Dump line less VBL, the gap between a unit's drain in its two states, in mV"
    lappend lines [format "%-16s %8s %10s %10s %8s %8s %9s %9s" point VDM_V gate0_V gate16_V gm_uA/V gds_nA/V code_0 code_16]
    foreach row [dict get $result rows] p [dict get $result predictions] {
        lappend lines [format "%-16s %8.3f %10.3f %10.3f %8.2f %8.1f %9.2f %9.2f" [si_pair::label [dict get $p condition]] \
            [dict get $row vdm] [dict get $row gate.code0] [dict get $row gate.code16] [expr {1e6 * [dict get $row gma]}] \
            [expr {1e9 * ([dict get $row gdsa] + [dict get $row gdsl])}] \
            [expr {1e3 * [dict get $p gap_code0]}] [expr {1e3 * [dict get $p gap_code16]}]]
    }
    lappend lines "" "The gap is the pair's offset (gds of the pair and load times the step between the follower's"
    lappend lines "gate and the load diode, over the pair's gm); the two paths' drops are equal device for device."
    set c [dict get $result currents]
    lappend lines "" [format "Predicted supply current, IREF apart: hold %.2f uA, track %.2f uA, first track after wake %.2f uA" \
        [expr {1e6 * [dict get $c hold]}] [expr {1e6 * [dict get $c track]}] [expr {1e6 * [dict get $c wake]}]]
    return "[join $lines \n]\n"
}

# ==========================================================================
# netlist text for the tool's own decks
# ==========================================================================

proc cim_bias::size_text {size} {
    set words [list w=[dict get $size w]u l=[dict get $size l]u]
    foreach key {ng m} {
        lappend words $key=[expr {[dict exists $size $key] ? [dict get $size $key] : 1}]
    }
    return [join $words]
}

# The cell as a subcircuit. Replace maps a device name to lines that stand in
# for it, for the bench-side copies of the tests only.
proc cim_bias::subckt {name sizes {replace {}}} {
    variable models
    variable devices
    variable ports
    set lines [list ".subckt $name [join [lmap port $ports {lindex $port 0}]]"]
    foreach {device role type a b c d} $devices {
        if {[dict exists $replace $device]} {
            lappend lines {*}[dict get $replace $device]
            continue
        }
        if {![dict exists $sizes $role]} {
            error "the sizes hold no $role of cim_bias"
        }
        set size [dict get $sizes $role]
        if {$type eq "cap"} {
            lappend lines [format "X%s %s %s cap_cmim w=%.8g l=%.8g m=1" $device $a $b \
                [expr {[dict get $size w] * 1e-6}] [expr {[dict get $size l] * 1e-6}]]
            continue
        }
        lappend lines "X$device $a $b $c $d [dict get $models $type] [size_text $size]"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# ==========================================================================
# schematic
# ==========================================================================

# Sheet positions {x y rotation flip} by function, from left to right: the
# logic of the phases and the wake latch, the preset divider, the IREF input
# with the replica and the loop capacitors, the output sections and the
# keeper, the copy into the PB diode, the PB mirrors over the diodes of NS,
# NSS, NB and NC with their wake boosts, the VBL and VC stack, and VREF.
namespace eval cim_bias {
    variable places {
        MLI2 {-3600 -600 0 0}  MLI1 {-3600 -440 0 0}
        MLN3 {-3440 -600 0 0}  MLN4 {-3280 -600 0 0}  MLN1 {-3440 -440 0 0}  MLN2 {-3440 -300 0 0}
        MLN5 {-3280 -440 0 0}
        MLI4 {-3120 -600 0 0}  MLI3 {-3120 -440 0 0}
        MLH3 {-2960 -600 0 0}  MLH4 {-2800 -600 0 0}  MLH1 {-2960 -440 0 0}  MLH2 {-2960 -300 0 0}
        MLH6 {-2640 -600 0 0}  MLH5 {-2640 -440 0 0}
        MLW4 {-3600    0 0 0}  MLW3 {-3600  140 0 0}  MLW1 {-3600  300 0 0}  MLW2 {-3440  300 0 0}
        MLWC {-3280  300 0 0}
        MLW8 {-3120    0 0 0}  MLW7 {-3120  140 0 0}  MLW5 {-3120  300 0 0}  MLW6 {-2960  300 0 0}
        MLW9 {-2960  140 0 0}
        MLE4 {-2800    0 0 0}  MLE3 {-2800  140 0 0}  MLE1 {-2800  300 0 0}  MLE2 {-2640  300 0 0}
        MLE6 {-3600  600 0 0}  MLE5 {-3600  760 0 0}
        MLD2 {-3440  600 0 0}  MLD1 {-3440  760 0 0}  MLD4 {-3280  600 0 0}  MLD3 {-3280  760 0 0}
        MLD6 {-3120  600 0 0}  MLD5 {-3120  760 0 0}
        MDV5 {-2400 -600 0 0}  MDV4 {-2400 -440 0 0}  MDV3 {-2400 -280 0 0}  MDV2 {-2400 -120 0 0}
        MDV1 {-2400   40 0 0}  MDV0 {-2400  200 0 0}
        MXP  {-2000 -600 0 0}
        MC   {-2000 -280 0 0}  MRP  {-2160 -120 0 0}
        MRA1 {-2000  -80 0 0}  MRA2 {-2000   80 0 0}  MRA3 {-2000  240 0 0}  MRA4 {-2000  400 0 0}
        MRB1 {-1840  -80 0 0}  MRB2 {-1840   80 0 0}  MRB3 {-1840  240 0 0}  MRB4 {-1840  400 0 0}
        CX   {-1840 -280 0 0}  MHS  {-1700 -600 0 0}  CH   {-1700 -280 0 0}
        MDS  {-1480 -600 0 0}  MF   {-1480 -440 0 0}  MSK  {-1480  200 0 0}
        MKD  {-1320 -600 0 0}  MK   {-1320 -440 0 0}  MKS1 {-1320  200 0 0}  MKS2 {-1320  360 0 0}
        MVC  {-1160  200 0 0}
        MPB  { -960 -600 0 0}  MPBS { -960 -440 0 0}  MPBP { -800 -440 0 0}  MPBC { -800 -600 0 0}
        MCP1 { -960  -80 0 0}  MCP2 { -960   80 0 0}  MCP3 { -960  240 0 0}  MCP4 { -960  400 0 0}
        MMNF { -440 -600 0 0}  MNFS { -440 -440 0 0}  MNSS { -440  200 0 0}  MNFC { -600 -440 0 0}
        MMNB { -280 -600 0 0}  MNB  { -280  200 0 0}  MNBC { -120  200 0 0}
        MMBB {   40 -600 0 0}  MBS1 {   40 -440 0 0}  MBS2 {   40 -120 0 0}  MBS3 {  200 -120 0 0}  MBSC {  200 -440 0 0}
        MBD  {   40  200 0 0}
        MMNC {  400 -600 0 0}  MNC  {  400  200 0 0}  MNCC {  560  200 0 0}
        MMCB {  720 -600 0 0}  MCS1 {  720 -440 0 0}  MCS2 {  720 -120 0 0}  MCS3 {  880 -120 0 0}  MCSC {  880 -440 0 0}
        MCD  {  720  200 0 0}
        MMVC { 1080 -600 0 0}  CVC  { 1240 -440 0 0}  MVCD { 1080 -200 0 0}
        MVCP { 1240 -600 0 0}  MVCT { 1240 -320 0 0}  MVCC { 1240 -200 0 0}
        MVB1 { 1080  -40 0 0}  MVB2 { 1080  120 0 0}  MVB3 { 1080  280 0 0}
        MVF  { 1400 -200 0 0}  MVFS { 1400  120 0 0}
        MRR  { 1640 -600 0 0}  MRS  { 1640  200 0 0}
        MRSW { 1640   40 0 0}
        MDL2 { 2560 -600 0 1}  MDL1 { 2720 -600 0 0}  MDA2 { 2560 -280 0 1}  MDA1 { 2720 -280 0 0}
        MDE  { 2640 -760 0 0}  MDEC { 2800 -760 0 0}
        MDT  { 2640  -40 0 0}  MDTC { 2480  -40 0 0}  MDGC { 2880 -120 0 0}  MDF  { 3040 -440 0 0}  MDK  { 3040  200 0 0}
        MDC  { 3200  200 0 0}
    }
}

proc cim_bias::schematic {sizes} {
    variable devices
    variable places
    variable ports
    set instances {}
    foreach {name role type a b c d} $devices {
        if {![dict exists $places $name]} {
            error "cim_bias has no sheet position for $name"
        }
        lassign [dict get $places $name] x y rotation flip
        set pins [expr {$type eq "cap" ? [list c0 $a c1 $b] : [list D $a G $b S $c B $d]}]
        lappend instances [dict create name $name symbol [dict get $si_pair::symbols $type] \
            props [si_pair::instance_props $type [dict get $sizes $role]] pins $pins \
            at [list $x $y] orient [list $rotation $flip]]
    }
    return [dict create ports [si_pair::sheet_ports $ports -4000 3400 -600] instances $instances]
}

# ==========================================================================
# bench
# ==========================================================================

# Times of the bench in ns. The bench starts in power-down, so that its
# operating point is the state after an infinitely long sleep, and writes
# every weight to 1 there. It then wakes three times, at codes 16, 8 and 0,
# the later two after t_pd of power-down, so that the dump line wakes empty,
# half full and full. Each wake tracks for the track time and holds; a long
# track of the same code starts 4 us after the wake, and its window from
# 5 us after the wake gives the wake bands their settled values, and its
# last window their drift. After the first wake the steps of the row
# follow: from code 0 (inputs released in the hold) to 16, which is the
# first wake's long track, from 16 to 8, and from 8 to 12 after cells 1, 3,
# 5 and 7 were written 0 in the hold before it. They are rewritten 1 in the
# power-down that follows. The figures read each step from half the track
# time after it to the track time. A sleep in ns, for a run outside CI,
# puts 500 ns of operation at code 16 ahead of a power-down of that length,
# which ends in the first wake, in place of the start in power-down.
proc cim_bias::schedule {design {sleep 0}} {
    set track [expr {[dict get $design bias_track] * 1e9}]
    set in_hold [expr {[dict get $design bias_in_hold] * 1e9}]
    set long [expr {5 * $track}]
    set settled 4000.0
    set reference 5000.0
    set settled_end 6500.0
    set pd 5000.0
    set first [expr {$sleep > 0 ? 500.0 + $sleep : 200.0}]
    set rise [expr {$first + $settled}]
    set fall [expr {$first + $settled_end + 500}]
    set write [expr {$fall + $long + 200}]
    set pattern [expr {$fall + $long + 500}]
    set pd1 [expr {$pattern + $long + 200}]
    set second [expr {$pd1 + $pd}]
    set pd2 [expr {$second + $settled_end + 200}]
    set third [expr {$pd2 + $pd}]
    return [dict create track $track in_hold $in_hold long $long settled $settled reference $reference \
        settled_end $settled_end pd $pd sleep $sleep wakes [list 16 $first 8 $second 0 $third] \
        t0 $first rise $rise fall $fall write $write pattern $pattern pd1 $pd1 pd2 $pd2 \
        rewrite [expr {$pd1 + 200}] end [expr {$third + $settled_end + 100}] \
        read [expr {[dict get $design pair_read] * 1e9}]]
}

# A piecewise-linear source from a level at 0 and {time level} edges, each
# taking 1 ns; the level 'vdd' is the supply parameter.
proc cim_bias::pwl {points {edge 1}} {
    set level [lindex $points 1]
    set words [list 0 [level $level]]
    foreach {time next} [lrange $points 2 end] {
        lappend words [format %.1fn $time] [level $level] [format %.1fn [expr {$time + $edge}]] [level $next]
        set level $next
    }
    return "pwl([join $words { }])"
}

proc cim_bias::level {value} {
    return [expr {$value eq "vdd" ? "{vdd}" : $value}]
}

# The bias cell with the extracted stack of 16 bitcells, BL held at the
# cell's own VBL by an ideal source, IREF from its own source behind 0.3 pF
# of pin capacitance outside the block, and kit devices standing in for the
# pair's bias devices: J of two cells under its cascode, the regulating
# amplifiers' sinks and tails, the input amplifiers' tails behind their
# enables, and the gates on VREF and VBL.
proc cim_bias::bench_instances {design schedule} {
    variable ports
    set s $schedule
    set track [dict get $s track]
    set in_hold [dict get $s in_hold]
    set rise [dict get $s rise]
    set fall [dict get $s fall]
    set pattern [dict get $s pattern]
    set write [dict get $s write]
    set long [dict get $s long]
    set settled [dict get $s settled]
    set settled_end [dict get $s settled_end]
    set pd1 [dict get $s pd1]
    set pd2 [dict get $s pd2]
    set rewrite [dict get $s rewrite]
    lassign [dict get $s wakes] - first - second - third
    set iref [dict get $design lsb]

    # SAMPLE: each wake's track and its long track, and the three steps
    set sleep [dict get $s sleep]
    set tracks [list $first [expr {$first + $track}] $rise [expr {$first + $settled_end}] \
        $fall [expr {$fall + $long}] $pattern [expr {$pattern + $long}] \
        $second [expr {$second + $track}] [expr {$second + $settled}] [expr {$second + $settled_end}] \
        $third [expr {$third + $track}] [expr {$third + $settled}] [expr {$third + $settled_end}]]
    set sample [expr {$sleep > 0 ? [list 0 {vdd} 500 0] : [list 0 0]}]
    set enable [expr {$sleep > 0 ? [list 0 0 500 {vdd}] : [list 0 {vdd}]}]
    foreach {on off} $tracks {
        lappend sample $on {vdd} $off 0
        lappend enable $on 0 $off {vdd}
    }
    # Inputs: set 100 ns before a wake, released t_in_hold after SAMPLE falls
    set awake [expr {$sleep > 0 ? [list 0 {vdd} 500 0] : [list 0 0]}]
    set low [list {*}$awake [expr {$first - 100}] {vdd} [expr {$first + $track + $in_hold}] 0 $rise {vdd} \
        [expr {$pattern + $long + $in_hold}] 0 [expr {$second - 100}] {vdd} [expr {$second + $track + $in_hold}] 0 \
        [expr {$second + $settled}] {vdd} [expr {$second + $settled_end + $in_hold}] 0]
    set high [list {*}$awake [expr {$first - 100}] {vdd} [expr {$first + $track + $in_hold}] 0 $rise {vdd} \
        $fall 0 $pattern {vdd} [expr {$pattern + $long + $in_hold}] 0]
    set power [list {*}[expr {$sleep > 0 ? [list 0 0 500 {vdd}] : [list 0 {vdd}]}] \
        $first 0 $pd1 {vdd} $second 0 $pd2 {vdd} $third 0]
    set current [list {*}[expr {$sleep > 0 ? [list 0 $iref 500 0] : [list 0 0]}] \
        $first $iref $pd1 0 $second $iref $pd2 0 $third $iref]
    # The operating point holds WL high and writes every latch 0, and WBL
    # writes 1 at 10 ns. With WL low there, all sixteen latches sit at their
    # metastable point and leave it together on the first write, which
    # stopped about one run in fifty for a time step too small.
    set sources [list \
        vvdd     VDD    0 "{vdd}" \
        vvddb    VDDB   0 "{vdd}" \
        vvssc    VSSC   0 0 \
        vwl      WL     0 "pwl(0 {vdd} 60n {vdd} 80n 0)" \
        vwlz     WLZ    0 [format "pwl(0 {vdd} 60n {vdd} 80n 0 %.1fn 0 %.1fn {vdd} %.1fn {vdd} %.1fn 0 %.1fn 0 %.1fn {vdd} %.1fn {vdd} %.1fn 0)" \
            $write [expr {$write + 20}] [expr {$write + 50}] [expr {$write + 70}] \
            $rewrite [expr {$rewrite + 20}] [expr {$rewrite + 50}] [expr {$rewrite + 70}]] \
        vwbl     WBL    0 [pwl [list 0 0 10 {vdd} [expr {$write - 20}] 0 [expr {$write + 90}] {vdd}]] \
        vwblb    WBLB   0 [pwl [list 0 {vdd} 10 0 [expr {$write - 20}] {vdd} [expr {$write + 90}] 0]] \
        vvddc    VDDC   0 "{vdd}" \
        vpd      PD     0 [pwl $power] \
        vsample  SAMPLE 0 [pwl $sample] \
        venb     ENB    0 [pwl $enable] \
        vinlow   INL    0 [pwl $low] \
        vinhigh  INH    0 [pwl $high] \
        vj       JD     0 0.6 \
        vsinks   KD     0 0.6 \
        vtail    TD     0 0.6 \
        vfollow  FS     0 0.5 \
        vpair    PS     0 1.0 \
        virefm   IREFS  IREF 0]
    set instances {}
    foreach {name plus minus value} $sources {
        lappend instances [dict create name $name symbol devices/vsource.sym \
            props [list value $value] pins [list p $plus m $minus]]
    }
    lappend instances [dict create name ebl symbol devices/vcvs.sym props {value 1} \
        pins [list p BL m 0 cp VBL cm 0]]
    # IREF's source rises in 10 ns into the pin's 0.3 pF outside the block,
    # and sleeps with PD.
    set pin [format %gp [expr {[dict get $design bias_pin_cap] * 1e12}]]
    lappend instances [dict create name cirefs symbol devices/capa.sym props [list value $pin m 1] pins {p IREFS m 0}] \
        [dict create name iref symbol devices/isource.sym \
            props [list value [pwl $current 10]] pins [list p 0 m IREFS]]
    # The pair's bias devices, two cells' worth
    foreach {name type w l m drain gate source} [list \
            xj    nmos 1 4 32 JM   NB  0 \
            xjc   nmos 1 1 32 JD   NC  JM \
            xsink nmos 1 4 16 KD   NB  0 \
            xtail pmos 1 2 8  TD   PB  TS \
            xten  pmos 1 0.13 2 TS ENB VDD \
            xfol  nmos 0.15 4 2 VDD VREF FS \
            xin   pmos 2 2 2  0.5V VBL PS] {
        set bulk [expr {$type eq "pmos" ? "VDD" : 0}]
        if {$drain eq "0.5V"} {
            set drain FS
        }
        lappend instances [dict create name $name symbol sg13g2_pr/sg13_lv_$type.sym \
            props [list w ${w}u l ${l}u ng 1 m $m model sg13_lv_$type] \
            pins [list D $drain G $gate S $source B $bulk]]
    }
    set pins {}
    foreach port $ports {
        set net [lindex $port 0]
        lappend pins $net [dict get {IREF IREF PD PD SAMPLE SAMPLE VBN VBN VBL VBL VREF VREF NB NB NC NC PB PB
            PRM PRM PRR PRR DUMP DUMP VDDC VDDC VSSC VSSC VDD VDDB VSS 0} $net]
    }
    lappend instances [dict create name xbias symbol cim_bias.sym props {} pins $pins]
    # Cells 1, 3, 5 and 7 are written 0 before the last step.
    set stack [list BL BL DUMP DUMP VSSC VSSC VBN VBN WBL WBL WBLB WBLB VDD VDD VSS 0]
    for {set k 0} {$k < 16} {incr k} {
        lappend stack WL$k [expr {$k < 8 && $k % 2 ? "WLZ" : "WL"}] IN$k [expr {$k < 8 ? "INL" : "INH"}]
    }
    lappend instances [dict create name xstack symbol cim_bitcell_stack.sym props {} pins $stack]
    return $instances
}

# Control lines of the bench's figures
proc cim_bias::measures {design schedule} {
    set s $schedule
    set track [dict get $s track]
    set rise [dict get $s rise]
    set fall [dict get $s fall]
    set pattern [dict get $s pattern]
    set long [dict get $s long]
    set settled [dict get $s settled]
    set reference [dict get $s reference]
    set settled_end [dict get $s settled_end]
    set codes [dict get $design codes]
    set full [expr {$codes * [dict get $design lsb]}]
    set iref [dict get $design lsb]
    set half [expr {$track / 2.0}]
    set window [expr {0.8 * $track}]
    lassign [dict get $s wakes] - first - second - third
    set lines [list "let ibl = i(vvssc) + i(vvddc)" "let ij = i(vj)" "let isink = i(vsinks)" "let itail = -i(vtail)" \
        "let ibias = -i(vvddb)" "let ires = i(virefm)" "let supply = ibias + ires"]

    # The settled window at the end of each long track
    set ends [list rise [expr {$first + $settled_end}] fall [expr {$fall + $long}] \
        pattern [expr {$pattern + $long}] code8 [expr {$second + $settled_end}] code0 [expr {$third + $settled_end}]]
    foreach {name end} $ends {
        lappend lines [format "meas tran ibl_%s avg ibl from=%.1fn to=%.1fn" $name [expr {$end - $window}] $end]
    }
    foreach {name vector} {vref v(VREF) vbl v(VBL) vbn v(VBN) vdd v(VDD) pin v(IREF) track supply} {
        lappend lines [format "meas tran %s_f avg %s from=%.1fn to=%.1fn" $name $vector \
            [expr {$first + $settled_end - $window}] [expr {$first + $settled_end}]]
    }
    foreach {name end} [list code8 [expr {$second + $settled_end}] code0 [expr {$third + $settled_end}]] {
        lappend lines [format "meas tran pin_%s avg v(IREF) from=%.1fn to=%.1fn" $name [expr {$end - $window}] $end]
    }

    # Steps: the largest deviation from half the track time after each step on
    lappend lines "let dev16 = abs(ibl - ibl_rise) / $full * 100" "let dev8 = abs(ibl - ibl_fall) / $full * 100" \
        "let devp = abs(ibl - ibl_pattern) / $full * 100" \
        [format "meas tran step_rise max dev16 from=%.1fn to=%.1fn" [expr {$rise + $half}] [expr {$rise + $track}]] \
        [format "meas tran step_fall max dev8 from=%.1fn to=%.1fn" [expr {$fall + $half}] [expr {$fall + $track}]] \
        [format "meas tran step_pattern max devp from=%.1fn to=%.1fn" [expr {$pattern + $half}] [expr {$pattern + $track}]]

    # The dump line against VBL in the settled windows of codes 0, 16, 8 and 12
    lappend lines "let dump_gap = (v(DUMP) - v(VBL)) * 1000" "let dump_error = abs(dump_gap)"
    foreach {name end} [list code0 [expr {$third + $settled_end}] code16 [expr {$first + $settled_end}] \
            code8 [expr {$fall + $long}] pattern [expr {$pattern + $long}]] {
        lappend lines [format "meas tran dump_%s max dump_error from=%.1fn to=%.1fn" $name [expr {$end - $window}] $end] \
            [format "meas tran gap_%s avg dump_gap from=%.1fn to=%.1fn" $name [expr {$end - $window}] $end]
    }

    # Wakes: the settled value of each band from the window 5 us after the
    # wake, its drift to the end of the long track, and the last time each
    # error stands above its band after the wake: I_BL to 0.1% of full scale
    # and the bias currents to 0.5% by the end of the first track, VREF to
    # 0.3 mV until the first read.
    set wakes {}
    set drifts {}
    foreach {code start} [dict get $s wakes] {
        set tag w$code
        set from [expr {$start + $reference}]
        set to [expr {$from + $window}]
        set end [expr {$start + $settled_end}]
        foreach {name vector} {ibl ibl ij ij isink isink itail itail vref v(VREF)} {
            lappend lines [format "meas tran %s_%s avg %s from=%.1fn to=%.1fn" $name $tag $vector $from $to] \
                [format "meas tran %s_%s_end avg %s from=%.1fn to=%.1fn" $name $tag $vector [expr {$end - $window}] $end]
        }
        lappend lines "let drift_bitline_$tag = abs(ibl_${tag}_end - ibl_$tag) / $full * 100"
        foreach {band name} {sink ij follower isink tail itail vref vref} {
            lappend lines "let drift_${band}_$tag = abs(${name}_${tag}_end / ${name}_$tag - 1) * 100"
        }
        set track_end [expr {$start + $track}]
        set read_end [expr {$start + $track + [dict get $s read]}]
        set bands {}
        foreach {name expression band to} [list \
                bitline  "abs(ibl - ibl_$tag) / $full * 100" 0.1 $track_end \
                sink     "abs(ij / ij_$tag - 1) * 100" 0.5 $track_end \
                follower "abs(isink / isink_$tag - 1) * 100" 0.5 $track_end \
                tail     "abs(itail / itail_$tag - 1) * 100" 0.5 $track_end \
                vref     "abs(v(VREF) - vref_$tag) * 1000" 0.3 $read_end] {
            lappend lines "let err_$name = $expression" "let late_$name = time * (err_$name gt $band)" \
                [format "meas tran last_%s_%s max late_%s from=%.1fn to=%.1fn" $name $tag $name $start $to] \
                [format "let wake_%s_%s_ns = max((last_%s_%s - %.1fe-9) * 1e9, 0)" $name $tag $name $tag $start] \
                [format "meas tran end_%s_%s find err_%s at=%.1fn" $name $tag $name $to]
            lappend bands wake_${name}_${tag}_ns
        }
        lappend lines "let wake_${tag}_ns = [maximum $bands]"
        lappend wakes wake_${tag}_ns
        # The wake track's own average supply current, IREF with it
        lappend lines [format "meas tran track_%s avg supply from=%.1fn to=%.1fn" $tag $start $track_end]
    }
    foreach name {bitline sink follower tail vref} {
        lappend lines "let wake_${name}_ns = [maximum [lmap code {16 8 0} {string cat wake_${name}_w${code}_ns}]]"
    }
    lappend lines "let wake_bias_ns = [maximum {wake_sink_ns wake_follower_ns wake_tail_ns}]"
    # Each band's error at the end of its window, the largest over the wakes
    foreach name {bitline sink follower tail vref} {
        lappend lines "let end_${name} = [maximum [lmap code {16 8 0} {string cat end_${name}_w$code}]]"
    }
    # Each band's drift, the largest over the three wakes: I_BL in percent of
    # full scale, the others in percent of their settled values
    foreach band {bitline sink follower tail vref} {
        lappend lines "let drift_${band}_pct = [maximum [lmap code {16 8 0} {string cat drift_${band}_w$code}]]"
        lappend drifts drift_${band}_pct
    }

    # Hold after the first wake's long track and in the second wake's hold,
    # and power-down in the operating point and 5 us after entering it twice
    foreach {name from to} [list \
            hold_a [expr {$first + $settled_end + 100}] [expr {$fall - 50}] \
            hold_b [expr {$second + $settled - 1000}] [expr {$second + $settled - 50}] \
            pd_sleep {*}[expr {[dict get $s sleep] > 0 ? [list [expr {$first - 450}] [expr {$first - 50}]] : {0.5 9.5}}] \
            pd_b [expr {$second - 450}] [expr {$second - 50}] \
            pd_c [expr {$third - 450}] [expr {$third - 50}]] {
        lappend lines [format "meas tran %s avg supply from=%.1fn to=%.1fn" $name $from $to]
    }
    foreach {figure expression} [list \
            full_scale_pct   "abs(ibl_rise / $codes - $iref) / $iref * 100" \
            step_rise_pct    step_rise \
            step_fall_pct    step_fall \
            step_pattern_pct step_pattern \
            pattern_ua       "ibl_pattern * 1e6" \
            wake16_ua        "ibl_w16 * 1e6" \
            wake8_ua         "ibl_w8 * 1e6" \
            wake0_ua         "ibl_w0 * 1e6" \
            dump_mv          [maximum {dump_code0 dump_code16 dump_code8 dump_pattern}] \
            gap_code0_mv     gap_code0 \
            gap_code16_mv    gap_code16 \
            vbn_step_pct     [maximum {step_rise step_fall step_pattern}] \
            wake_ns          [maximum $wakes] \
            wake_w16_ns      wake_w16_ns \
            wake_w8_ns       wake_w8_ns \
            wake_w0_ns       wake_w0_ns \
            wake_bitline_ns  wake_bitline_ns \
            wake_bias_ns     wake_bias_ns \
            wake_sink_ns     wake_sink_ns \
            wake_follower_ns wake_follower_ns \
            wake_tail_ns     wake_tail_ns \
            wake_vref_ns     wake_vref_ns \
            end_bitline_pct  end_bitline \
            end_sink_pct     end_sink \
            end_follower_pct end_follower \
            end_tail_pct     end_tail \
            end_vref_mv      end_vref \
            drift_pct        [maximum $drifts] \
            drift_bitline_pct drift_bitline_pct \
            drift_sink_pct   drift_sink_pct \
            drift_follower_pct drift_follower_pct \
            drift_tail_pct   drift_tail_pct \
            drift_vref_pct   drift_vref_pct \
            track_wake_ua    "[maximum {track_w16 track_w8 track_w0}] * 1e6" \
            track_steady_ua  "track_f * 1e6" \
            track_ua         "max(track_wake_ua, track_steady_ua)" \
            hold_ua          "max(hold_a, hold_b) * 1e6" \
            pd_sleep_na      "pd_sleep * 1e9" \
            pd_entered_na    "max(pd_b, pd_c) * 1e9" \
            pd_na            "max(pd_sleep_na, pd_entered_na)" \
            vref_v           vref_f \
            vbl_v            vbl_f \
            vbn_v            vbn_f \
            iref_pin_v       pin_f \
            iref_headroom_v  "min(min(vdd_f - pin_f, vdd_f - pin_code8), vdd_f - pin_code0)"] {
        lappend lines "let $figure = $expression" "echo \"$figure = \$&$figure\""
    }
    return $lines
}

# The nested max() of ngspice expressions
proc cim_bias::maximum {names} {
    set text [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set text "max($text, $name)"
    }
    return $text
}

# The bias bench; a sleep in ns gives the run outside CI that wakes after a
# power-down of that length, which steps by up to 20 ns where the bench
# steps by 5 ns. Steps of 2 ns changed no figure by more than 0.002% or
# 2 ns on the extracted cell at tt, 27 C and ff, 125 C, at twice the time.
proc cim_bias::bench {sizes design {sleep 0}} {
    set schedule [schedule $design $sleep]
    set instances [bench_instances $design $schedule]
    set end [dict get $schedule end]
    set step [expr {$sleep > 0 ? "20n" : "5n"}]
    set measures [concat [list ".param vdd=[dict get $design vdd]" \
        ".option method=gear reltol=1e-4 klu rshunt=1e12" \
        ".control" [format "tran 0.1n %.1fn 0 %s" $end $step]] [measures $design $schedule] [list ".endc"]]
    set models ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ"
    return [dict create instances $instances code [list [list models $models] [list measures [join $measures \n]]] \
        schedule $schedule]
}

# ---------------------------------------------------------------- full-scale bench
# The same parts, started in power-down with the weights written there, and
# woken at 200 ns with SAMPLE high and all sixteen inputs on: I_BL(16)/16
# against IREF after 2.8 us of tracking. Short, with one wake at code 16
# only, so that the forty mismatch samples stay cheap; the wakes at codes 8
# and 0 run in the bias bench.
proc cim_bias::full_scale_bench {sizes design} {
    set schedule [schedule $design]
    set end 3000.0
    set instances {}
    foreach instance [bench_instances $design $schedule] {
        set name [dict get $instance name]
        switch -- $name {
            vpd     { dict set instance props value [pwl {0 vdd 200 0}] }
            vsample { dict set instance props value "{vdd}" }
            venb    { dict set instance props value 0 }
            vinlow - vinhigh { dict set instance props value [pwl {0 0 100 vdd}] }
            iref    { dict set instance props value [pwl [list 0 0 200 [dict get $design lsb]] 10] }
        }
        lappend instances $instance
    }

    set codes [dict get $design codes]
    set iref [dict get $design lsb]
    set measures [list ".param vdd=[dict get $design vdd]" ".option method=gear reltol=1e-4 klu rshunt=1e12" \
        ".control" [format "tran 0.1n %.1fn 0 5n" $end] \
        "let ibl = i(vvssc) + i(vvddc)" \
        [format "meas tran ibl_f avg ibl from=%.1fn to=%.1fn" [expr {$end - 300}] $end] \
        "let full_scale_pct = abs(ibl_f / $codes - $iref) / $iref * 100" \
        "echo \"full_scale_pct = \$&full_scale_pct\"" ".endc"]
    set models ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ"
    return [dict create instances $instances code [list [list models $models] [list measures [join $measures \n]]]]
}

# ---------------------------------------------------------------- bench deck
# The bench as one deck for the tool's own runs: the instances as SPICE
# lines, the cell's subcircuit written here (with stand-ins for devices, for
# the bench-side copies of the tests), the stack's schematic netlist and the
# measures. Replace and include are optional.
proc cim_bias::instance_line {instance} {
    set name [dict get $instance name]
    set pins [dict get $instance pins]
    set props [dict get $instance props]
    switch -- [dict get $instance symbol] {
        devices/vsource.sym - devices/isource.sym - devices/capa.sym {
            return "$name [dict get $pins p] [dict get $pins m] [dict get $props value]"
        }
        devices/bsource.sym {
            return "$name [dict get $pins p] [dict get $pins m] [dict get $props VAR] = [dict get $props FUNC]"
        }
        devices/vcvs.sym {
            return "$name [dict get $pins p] [dict get $pins m] [dict get $pins cp] [dict get $pins cm] [dict get $props value]"
        }
        cim_bias.sym {
            variable ports
            return "$name [join [lmap port $ports {dict get $pins [lindex $port 0]}]] cim_bias"
        }
        cim_bitcell_stack.sym {
            set order {BL DUMP VSSC VBN WBL WBLB VDD VSS}
            for {set k 0} {$k < 16} {incr k} { lappend order WL$k }
            for {set k 0} {$k < 16} {incr k} { lappend order IN$k }
            return "$name [join [lmap port $order {dict get $pins $port}]] cim_bitcell_stack"
        }
        default {
            return "X$name [dict get $pins D] [dict get $pins G] [dict get $pins S] [dict get $pins B] \
                [dict get $props model] w=[dict get $props w] l=[dict get $props l] ng=1 m=[dict get $props m]"
        }
    }
}

# A deck's title and the kit's models at a condition
proc cim_bias::header {title condition} {
    lassign $condition corner temp
    return [list $title ".lib cornerMOSlv.lib mos_$corner" ".lib cornerCAP.lib [si_pair::cap_corner $corner]" \
        ".lib cornerRES.lib res_typ" ".temp $temp"]
}

proc cim_bias::bench_deck {sizes design condition stack {replace {}} {extra {}}} {
    lassign $condition corner temp vdd
    set bench [bench $sizes $design]
    set lines [header "cim_bias bench, [si_pair::label $condition]" $condition]
    foreach instance [dict get $bench instances] {
        lappend lines [instance_line $instance]
    }
    lappend lines [subckt cim_bias $sizes $replace] ".include $stack"
    foreach block [dict get $bench code] {
        if {[lindex $block 0] eq "measures"} {
            set text [string map [list ".param vdd=[dict get $design vdd]" ".param vdd=$vdd"] [lindex $block 1]]
            lappend lines [string map [list ".endc" "[join $extra \n]\n.endc"] $text]
        }
    }
    lappend lines ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------- power-down state
# The cell's nets in a bench: its ports as the bench names them, ground
# left out, and the nets of the subcircuit's text as ngspice names them
# inside the bench's instance xbias, stand-ins included.
proc cim_bias::nets {bench text} {
    variable ports
    set names [lmap port $ports {lindex $port 0}]
    set instance [lsearch -inline -index 1 [lmap i [dict get $bench instances] {list $i [dict get $i name]}] xbias]
    set pins [dict get [lindex $instance 0] pins]
    set nets {}
    foreach port $names {
        if {[dict get $pins $port] ne "0"} {
            lappend nets [dict get $pins $port]
        }
    }
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set words [lrange [split [regsub -all {\s+} [string trim $line] " "] " "] 1 end]
        set model [lsearch -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim)$}]
        if {$model < 1} {
            error "cim_bias has a device line with no model: $line"
        }
        foreach net [lrange $words 0 [expr {$model - 1}]] {
            if {$net ni $names} {
                lappend nets xbias.[string tolower $net]
            }
        }
    }
    return [lsort -unique $nets]
}

# The bench held in power-down from the start, IREF off and no write: the
# operating point of an infinitely long sleep at one gmin, each of the
# cell's nets printed as a figure. ngspice's gmin acts on the devices'
# junctions only, so the same conductance is put from every net to ground
# (gshunt) as well; a net that only that conductance holds then moves with
# it. Replace stands in for devices, as in bench_deck.
proc cim_bias::powerdown_deck {sizes design condition stack gmin {replace {}}} {
    lassign $condition corner temp vdd
    set bench [bench $sizes $design]
    set lines [header "cim_bias power-down state, [si_pair::label $condition], gmin $gmin" $condition]
    set held {vpd {{vdd}} iref 0 vsample 0 venb {{vdd}} vinlow 0 vinhigh 0 vwl 0 vwlz 0}
    foreach instance [dict get $bench instances] {
        set name [dict get $instance name]
        if {[dict exists $held $name]} {
            dict set instance props value [dict get $held $name]
        }
        lappend lines [instance_line $instance]
    }
    set cell [subckt cim_bias $sizes $replace]
    lappend lines $cell ".include $stack" ".param vdd=$vdd" ".option gmin=$gmin gshunt=$gmin" ".control" "op"
    foreach net [nets $bench $cell] {
        lappend lines "echo \"@fig $net \$&v($net)\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Nets whose levels in two operating points differ by more than a limit, in
# V, largest first, each as {net difference}. Both must hold the same nets.
proc cim_bias::floating {first second limit} {
    if {[dict size $first] == 0} {
        error "the power-down state printed no net"
    }
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "the two power-down states hold different nets"
    }
    set moved {}
    dict for {net value} $first {
        set other [dict get $second $net]
        if {![string is double -strict $value] || ![string is double -strict $other]} {
            error "net $net has no level: $value, $other"
        }
        set difference [expr {abs($value - $other)}]
        if {$difference > $limit} {
            lappend moved [list $net $difference]
        }
    }
    return [lsort -real -decreasing -index 1 $moved]
}

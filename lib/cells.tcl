# ==========================================================================
# cells.tcl  devices and benches of the column's cells
# ==========================================================================
package provide trumirror::cells 1.0

namespace eval cells {
    variable nmos {sg13g2_pr/sg13_lv_nmos.sym sg13_lv_nmos}
    variable pmos {sg13g2_pr/sg13_lv_pmos.sym sg13_lv_pmos}
    variable bitcell_ports {
        {BL   inout}
        {DUMP inout}
        {VSSC inout}
        {VBN  in}
        {WBL  in}
        {WBLB in}
        {WL   in}
        {IN   in}
        {VDD  inout}
        {VSS  inout}
    }
    variable bitcell_roles {pullup pulldown access weight input dump always input_bar inverter_p inverter_n
        unit ntap ptap}
    variable bitcell_lines {WL IN}
    variable stack_rows    16

    # Places on the bitcell's sheet as x, y, rotation and flip. The latch
    # sits on the left, the steering stack in the middle with the bitline
    # path in the left column and the dump path in the two columns to its
    # right, each unit segment a row below MI, and the input's inverter on
    # the right. The two substrate taps stand side by side under the latch.
    # Ports stand on the edges named.
    variable bitcell_places {
        MPL {   0 -160 0 1}
        MNL {   0   40 0 1}
        MPR { 200 -160 0 0}
        MNR { 200   40 0 0}
        MAL {-160  -60 0 1}
        MAR { 360  -60 0 0}
        MW  { 560   80 0 0}
        MI  { 560  180 0 0}
        MWB { 720   80 0 0}
        MA  { 880   80 0 0}
        MIB { 880  180 0 0}
        MPI {1080 -160 0 0}
        MNI {1080   40 0 0}
        RNT { 100 -260 2 0}
        RPT { 100  150 0 0}
        RPU { 160  150 0 0}
    }
    variable bitcell_edges {
        BL   { 580 top}
        DUMP { 900 top}
        VSSC { 580 bottom}
        VBN  { 520 bottom}
        WBL  {-140 left}
        WBLB { 380 top}
        WL   {-320 left}
        IN   { 470 bottom}
        VDD  {  40 top}
        VSS  {  60 bottom}
    }
    variable unit_pitch    100

    # The stack's rows run down a column. Each row's WL and IN enter on the
    # left edge at their pins, the shared lines on the top and bottom edges
    # where their trunks run.
    variable stack_pitch   320
    variable stack_lines   {WL 20 IN 40}
    variable stack_edges {
        BL   { 140 top}
        DUMP { 180 top}
        VDD  { 100 top}
        VBN  {-110 top}
        WBL  {-130 top}
        WBLB {-150 top}
        VSSC { 160 bottom}
        VSS  { 120 bottom}
    }
}

# ---------------------------------------------------------------- sizes
# Reads the lines 'dict set sizes CELL ROLE KEY VALUE' that the size step writes.
proc cells::read_sizes {path} {
    if {![file isfile $path]} {
        error "sizes file $path does not exist; run trumirrorsizer size first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^dict set sizes (\S+)\s+(\S+)\s+(w|l|segments|ng|m)\s+(\S+)$} [string trim $line] -> cell role key value]
            || ![string is double -strict $value] || $value <= 0} {
            error "sizes file $path, line $number is not a size: $line"
        }
        dict set sizes $cell $role $key $value
    }
    return $sizes
}

proc cells::device {sizes cell role} {
    if {![dict exists $sizes $cell $role w] || ![dict exists $sizes $cell $role l]} {
        error "the sizes hold no width and length for $role of $cell"
    }
    set size [dict get $sizes $cell $role]
    if {![dict exists $size segments]} {
        dict set size segments 1
    }
    return $size
}

# One instance, or a series stack of equal ones from drain to source.
proc cells::instances {name kind size drain gate source bulk} {
    variable nmos
    variable pmos
    lassign [set $kind] symbol model
    set props [list w "[dict get $size w]u" l "[dict get $size l]u" ng 1 m 1 model $model]
    set segments [expr {int([dict get $size segments])}]
    set result {}
    set top $drain
    for {set k 1} {$k <= $segments} {incr k} {
        set bottom [expr {$k == $segments ? $source : "${name}_$k"}]
        set label [expr {$segments == 1 ? $name : "$name$k"}]
        lappend result [dict create name $label symbol $symbol props $props \
            pins [list D $top G $gate S $bottom B $bulk]]
        set top $bottom
    }
    return $result
}

# A well or substrate tap; the kit's symbol takes its sizes in metres.
proc cells::tap {name model size tie body} {
    set props [list w [format %.6g [expr {[dict get $size w] * 1e-6}]] l [format %.6g [expr {[dict get $size l] * 1e-6}]] model $model]
    return [list [dict create name $name symbol sg13g2_pr/$model.sym props $props pins [list P $tie M $body]]]
}

# ---------------------------------------------------------------- bitcell
proc cells::bitcell {sizes} {
    variable bitcell_ports
    variable bitcell_roles
    foreach role $bitcell_roles {
        set $role [device $sizes cim_bitcell $role]
    }
    set devices [concat \
        [instances MPL pmos $pullup   Q    QB  VDD  WELL] \
        [instances MPR pmos $pullup   QB   Q   VDD  WELL] \
        [instances MNL nmos $pulldown Q    QB  VSS  SUB] \
        [instances MNR nmos $pulldown QB   Q   VSS  SUB] \
        [instances MAL nmos $access   WBL  WL  Q    SUB] \
        [instances MAR nmos $access   WBLB WL  QB   SUB] \
        [instances MW  nmos $weight    BL   Q   N1   SUB] \
        [instances MI  nmos $input     N1   IN  N2   SUB] \
        [instances MWB nmos $dump      DUMP QB  N1   SUB] \
        [instances MIB nmos $input_bar N3   INB N2   SUB] \
        [instances MA  nmos $always    DUMP VDD N3   SUB] \
        [instances MPI pmos $inverter_p INB IN  VDD  WELL] \
        [instances MNI nmos $inverter_n INB IN  VSS  SUB] \
        [instances MU  nmos $unit      N2   VBN VSSC SUB] \
        [tap RNT ntap1 [device $sizes cim_bitcell ntap] VDD WELL] \
        [tap RPT ptap1 [device $sizes cim_bitcell ptap] VSS SUB] \
        [tap RPU ptap1 [device $sizes cim_bitcell ptap] VSS SUB]]
    return [bitcell_sheet $devices]
}

# The bottom edge lies below the last unit segment.
proc cells::bitcell_sheet {devices} {
    variable bitcell_ports
    variable bitcell_places
    variable bitcell_edges
    variable unit_pitch

    set places $bitcell_places
    lassign [dict get $places MI] x y
    foreach device $devices {
        set name [dict get $device name]
        if {[string match MU* $name]} {
            incr y $unit_pitch
            dict set places $name [list $x $y 0 0]
        }
    }
    set sides [dict create left -320 top -420 bottom [expr {$y + 180}]]

    set placed {}
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $places $name]} {
            error "the bitcell sheet has no place for $name"
        }
        lassign [dict get $places $name] x y rotation flip
        lappend placed [dict merge $device [dict create at [list $x $y] orient [list $rotation $flip]]]
    }
    set ports {}
    foreach port $bitcell_ports {
        lassign $port name direction
        lassign [dict get $bitcell_edges $name] along side
        set edge [dict get $sides $side]
        if {$side eq "left"} {
            lappend ports [list $name $direction $edge $along]
        } else {
            lappend ports [list $name $direction $along $edge]
        }
    }
    return [dict create ports $ports instances $placed]
}

# ---------------------------------------------------------------- bitcell stack
# The cells of the stack share every port but WL and IN, which each row has
# to itself.
proc cells::bitcell_stack {} {
    variable bitcell_ports
    variable bitcell_lines
    variable stack_rows
    variable stack_pitch
    set shared {}
    set rows {}
    foreach port $bitcell_ports {
        lassign $port name direction
        if {$name ni $bitcell_lines} {
            lappend shared [list $name $direction]
        }
    }
    foreach line $bitcell_lines {
        set direction [lindex [lsearch -inline -index 0 $bitcell_ports $line] 1]
        for {set row 0} {$row < $stack_rows} {incr row} {
            lappend rows [list $line$row $direction]
        }
    }

    set instances {}
    for {set row 0} {$row < $stack_rows} {incr row} {
        set pins {}
        foreach port $bitcell_ports {
            set name [lindex $port 0]
            lappend pins $name [expr {$name in $bitcell_lines ? "$name$row" : $name}]
        }
        lappend instances [dict create name x$row symbol cim_bitcell.sym props {} pins $pins \
            at [list 0 [expr {$row * $stack_pitch}]] orient {0 0}]
    }
    return [dict create ports [stack_sheet [concat $shared $rows]] instances $instances]
}

proc cells::stack_sheet {ports} {
    variable stack_rows
    variable stack_pitch
    variable stack_edges
    variable stack_lines

    set bottom [expr {($stack_rows - 1) * $stack_pitch + 250}]
    set result {}
    foreach port $ports {
        lassign $port name direction
        if {[dict exists $stack_edges $name]} {
            lassign [dict get $stack_edges $name] x side
            set y [expr {$side eq "top" ? -250 : $bottom}]
        } else {
            regexp {^(\D+)(\d+)$} $name -> line row
            set x -300
            set y [expr {$row * $stack_pitch + [dict get $stack_lines $line]}]
        }
        lappend result [list $name $direction $x $y]
    }
    return $result
}

# ---------------------------------------------------------------- bitcell bench
# Steps of a source as {time_ns level} pairs, each change taking 1 ns. The
# level high stands for the supply parameter.
proc cells::pwl {steps} {
    set points [list 0 [lindex $steps 1]]
    set level [lindex $steps 1]
    foreach {time next} [lrange $steps 2 end] {
        lappend points ${time}n $level [expr {$time + 1}]n $next
        set level $next
    }
    return [string map {high \{vdd\}} "pwl([join $points { }])"]
}

# Writes 0, 1, 0 and 1 and reads each weight but the first through the
# compute stack. Between, the unit current is taken at both ends of the
# bitline window, and the current that a cell steered to DUMP by IN or by
# its weight leaves on BL. DUMP is held at VBL, as the bias cell holds it.
# The bitline current is read at BL's own source.
# The unit source is biased by a copy of itself, kept at VBL and 1 LSB by an
# ideal amplifier, so that the figure is the cell's error alone.
proc cells::bitcell_bench {sizes design} {
    set unit   [device $sizes cim_bitcell unit]
    set vbl    [dict get $design vbl]
    set window [dict get $design bl_window]
    set lsb    [dict get $design lsb]
    set low    [expr {$vbl - $window}]
    set high   [expr {$vbl + $window}]

    # ------------------------------------------------------------ sources
    set sources {
        VVDD  VDD  0      {{vdd}}
        VVSSC VSSC 0      0
        VDUMP DUMP 0      VBL_LEVEL
        VREF  VBLREF 0    VBL_LEVEL
    }
    set sources [string map [list VBL_LEVEL $vbl] $sources]
    lappend sources \
        VWL   WL   0 [pwl {0 0 20 high 40 0 120 high 140 0 620 high 640 0 820 high 840 0}] \
        VWBL  WBL  0 [pwl {0 0 105 high 605 0 805 high}] \
        VWBLB WBLB 0 [pwl {0 high 105 0 605 high 805 0}] \
        VIN   IN   0 [pwl {0 0 160 high 500 0 660 high}] \
        VBL   BL   0 [pwl [list 0 $vbl 300 $low 400 $high 800 $vbl]]
    set instances {}
    foreach {name plus minus value} $sources {
        lappend instances [dict create name $name symbol devices/vsource.sym \
            props [list value $value] pins [list p $plus m $minus]]
    }

    # ------------------------------------------------------------ bias
    # The amplifier is a bounded behavioural source behind a slow filter, so
    # that the loop settles in the operating point and stays still in the
    # transient. The kit's symbol cannot pass mm_ok, so the reference copy,
    # which must stay free of mismatch, is written as netlist text.
    lappend instances \
        [dict create name IREF symbol devices/isource.sym props [list value $lsb] pins {p VDD m REF}] \
        [dict create name BSERVO symbol devices/bsource.sym \
            props {VAR V FUNC "0.6 + 0.6 * tanh(100 * (V(REF) - V(VBLREF)))" m 1} pins {p VBNI m 0}] \
        [dict create name RSERVO symbol devices/res.sym props {value 1Meg m 1} pins {P VBNI M VBN}] \
        [dict create name CSERVO symbol devices/capa.sym props {value 10p m 1} pins {p VBN m 0}]
    set reference {}
    foreach item [instances MREF nmos $unit REF VBN 0 0] {
        lassign [dict get $item pins] - drain - gate - source
        lappend reference [format "XM%s %s %s %s 0 sg13_lv_nmos w=%su l=%su ng=1 m=1 mm_ok=0" \
            [dict get $item name] $drain $gate $source [dict get $unit w] [dict get $unit l]]
    }

    # ------------------------------------------------------------ cell
    lappend instances [dict create name x1 symbol cim_bitcell.sym props {} \
        pins {BL BL DUMP DUMP VSSC VSSC VBN VBN WBL WBL WBLB WBLB WL WL IN IN VDD VDD VSS 0}]

    # ------------------------------------------------------------ measures
    set limit [expr {$lsb / 2}]
    set measures [join [concat $reference [list \
        ".param vdd=1.2" \
        ".tran 0.1n 1000n" \
        ".meas tran bl_one      avg i(VBL) from=250n to=300n" \
        ".meas tran bl_low      avg i(VBL) from=350n to=400n" \
        ".meas tran bl_high     avg i(VBL) from=450n to=500n" \
        ".meas tran leak_input  avg i(VBL) from=560n to=600n" \
        ".meas tran leak_weight avg i(VBL) from=750n to=800n" \
        ".meas tran bl_zero     avg i(VBL) from=750n to=800n" \
        ".meas tran bl_again    avg i(VBL) from=950n to=1000n" \
        ".meas tran read_one        param='-bl_one'" \
        ".meas tran read_low        param='-bl_low'" \
        ".meas tran read_high       param='-bl_high'" \
        ".meas tran read_zero       param='-bl_zero'" \
        ".meas tran read_again      param='-bl_again'" \
        ".meas tran unit_ua         param='read_one * 1e6'" \
        ".meas tran unit_error_pct  param='abs(read_one - $lsb) / $lsb * 100'" \
        ".meas tran unit_change_pct param='abs(read_high - read_low) / read_one * 100'" \
        ".meas tran off_na          param='max(abs(leak_input), abs(leak_weight)) * 1e9'" \
        ".meas tran write_errors    param='(read_one < $limit) + (read_zero > $limit) + (read_again < $limit)'"]] \n]
    set models ".lib cornerMOSlv.lib mos_tt"
    return [dict create instances $instances code [list [list models $models] [list measures $measures]]]
}

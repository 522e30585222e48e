# GEOMETRY (um)
set contact_to_poly 0.11        ;# Cnt.f
set contact_to_poly_narrow 0.14 ;# widened source or drain of a device under 0.3 um
set contact 0.16
set diff_over_contact 0.07      ;# Cnt.c
set endcap 0.18                 ;# Gat.c
set pad_offset 0.30             ;# gate contact centre beyond the diffusion (Cnt.e with M1.b to the drains)
set via_offset 0.45             ;# Via1 above the gate contact
set island_gap 0.30
set group_gap 0.65              ;# N island to P island in one row (NW.c plus NW.d)
set tap_length 0.44
set tap_height 0.60
set track_pitch 0.50
set part_gap 0.60
set channel_margin 0.45
set well_over_diff 0.31         ;# NW.c
set half_via 0.10
set half_wire 0.105             ;# metal around a via, V1.c
set via_end 0.145               ;# via half width plus the 0.045 end enclosure
set pad_length 0.725            ;# Metal2 and Metal3 minimum area at 0.2 um width
set trunk_pitch 1.00
set side_margin 0.40

# PAINTING
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [format %.3fum [grid $x1]] [format %.3fum [grid $y1]] [format %.3fum [grid $x2]] [format %.3fum [grid $y2]]
    paint $layer
}

# ISLANDS
# An island is {type width sequence ?length?}: sequence alternates source/drain nets and gate nets, and a gate
# may carry its own length as net/length. Types n and p are transistors, ptap and ntap are ties.
proc island_width {island} {
    global contact diff_over_contact tap_length
    if {[lindex $island 0] in {ptap ntap}} { return $tap_length }
    return [expr {[lindex [island_terminals $island 0] end 2] + $contact / 2 + $diff_over_contact}]
}

# Terminals of an island placed at x: a list of {kind net x width length} with kind sd or gate.
proc island_terminals {island x} {
    global contact_to_poly contact_to_poly_narrow contact diff_over_contact tap_length
    lassign $island type width sequence length
    if {$type in {ptap ntap}} { return [list [list sd [lindex $sequence 0] [expr {$x + $tap_length / 2}] 0 0]] }
    set cp [expr {$width < 0.3 ? $contact_to_poly_narrow : $contact_to_poly}]
    set result {}
    set cursor [expr {$x + $diff_over_contact + $contact / 2}]
    set index 0
    foreach item $sequence {
        if {$index % 2 == 0} {
            lappend result [list sd $item $cursor 0 0]
            set cursor [expr {$cursor + $contact / 2 + $cp}]
        } else {
            lassign [split $item /] net l
            if {$l eq ""} { set l [expr {$length eq "" ? 0.13 : $length}] }
            lappend result [list gate $net [expr {$cursor + $l / 2}] $width $l]
            set cursor [expr {$cursor + $l + $cp + $contact / 2}]
        }
        incr index
    }
    return $result
}

# Paint one island with the top of its diffusion at y. Gates are contacted above, sources and drains below.
proc paint_island {island x y} {
    global contact diff_over_contact endcap pad_offset via_offset half_via half_wire via_end tap_height
    lassign $island type width sequence length
    set terminals [island_terminals $island $x]
    set x2 [expr {$x + [island_width $island]}]
    switch $type {
        n { set diff ndiff; set sdc ndc }
        p { set diff pdiff; set sdc pdc }
        ptap { set diff psd; set sdc psc }
        ntap { set diff nsd; set sdc nsc }
    }
    if {$type in {ptap ntap}} {
        rect $diff $x $y $x2 [expr {$y - $tap_height}]
        set xc [lindex $terminals 0 2]
        rect $sdc [expr {$xc - $contact / 2}] [expr {$y - $diff_over_contact}] \
            [expr {$xc + $contact / 2}] [expr {$y - $tap_height + $diff_over_contact}]
        return
    }
    set sd_height [expr {max($width, 0.3)}]
    rect $diff $x $y $x2 [expr {$y - $width}]
    if {$width < 0.3} {
        foreach terminal $terminals {
            lassign $terminal kind net xc
            if {$kind eq "sd"} {
                set half [expr {$contact / 2 + $diff_over_contact}]
                rect $diff [expr {max($x, $xc - $half)}] $y [expr {min($x2, $xc + $half)}] [expr {$y - $sd_height}]
            }
        }
    }
    foreach terminal $terminals {
        lassign $terminal kind net xc w l
        if {$kind eq "sd"} {
            rect $sdc [expr {$xc - $contact / 2}] [expr {$y - $diff_over_contact}] \
                [expr {$xc + $contact / 2}] [expr {$y - $sd_height + $diff_over_contact}]
        } else {
            set pad [expr {$y + $pad_offset}]
            set via [expr {$pad + $via_offset}]
            rect poly [expr {$xc - $l / 2}] [expr {$y - $width - $endcap}] [expr {$xc + $l / 2}] $pad
            rect poly [expr {$xc - 0.15}] [expr {$pad - 0.15}] [expr {$xc + 0.15}] [expr {$pad + 0.15}]
            rect pc [expr {$xc - $contact / 2}] [expr {$pad - $contact / 2}] [expr {$xc + $contact / 2}] [expr {$pad + $contact / 2}]
            rect metal1 [expr {$xc - $half_wire}] [expr {$pad - 0.13}] [expr {$xc + $half_wire}] [expr {$via + $via_end}]
            rect via1 [expr {$xc - $half_via}] [expr {$via - $half_via}] [expr {$xc + $half_via}] [expr {$via + $half_via}]
        }
    }
}

# ROWS
# Rows from the top follow the signal: offset trim units, input pairs, sampler NMOS, sampler PMOS, valid gates,
# vote stacks, output gates. An item is an island or {at x}, which moves the cursor.

# Mirror image of a list of islands with each net swapped for its complement
proc mirror {items complement} {
    set result {}
    foreach item [lreverse $items] {
        lassign $item type width sequence length
        set swapped {}
        foreach element [lreverse $sequence] {
            lassign [split $element /] net l
            if {[dict exists $complement $net]} { set net [dict get $complement $net] }
            lappend swapped [expr {$l eq "" ? $net : "$net/$l"}]
        }
        lappend result [concat [list $type $width $swapped] [expr {$length eq "" ? {} : [list $length]}]]
    }
    return $result
}

# Width of a run of islands with the gaps that the placement puts between them
proc run_width {items} {
    global island_gap group_gap
    set total 0
    set previous ""
    foreach item $items {
        set well [expr {[lindex $item 0] in {p ntap}}]
        if {$previous ne ""} { set total [expr {$total + ($well == $previous ? $island_gap : $group_gap)}] }
        set total [expr {$total + [island_width $item]}]
        set previous $well
    }
    return $total
}

# A symmetric run: the given half, an optional island on the axis, and the half's mirror image.
proc symmetric {axis half centre complement} {
    set items [concat $half $centre [mirror $half $complement]]
    return [concat [list [list at [expr {$axis - [run_width $items] / 2.0}]]] $items]
}

# Each sampler is mirror-symmetric about the axis of its input pair, true nets left and complements right.
proc complement_of {p port port_b} {
    set complement [dict create ${p}_latch ${p}_latch_b ${p}_latch_b ${p}_latch ${p}_mid ${p}_mid_b ${p}_mid_b ${p}_mid \
        ${p}_zero ${p}_one ${p}_one ${p}_zero $port $port_b $port_b $port inp inn inn inp]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set complement ${p}_cap$bit ${p}_cap${bit}_b
        dict set complement ${p}_cap${bit}_b ${p}_cap$bit
    }
    return $complement
}

# scale widens both precharge devices, cross is the cross PMOS width, and keep adds keepers beside the latch precharge
proc sampler_pmos {p clock port port_b zero_fingers scale cross keep axis} {
    set latch ${p}_latch; set latch_b ${p}_latch_b; set one ${p}_one
    set output [list $port_b $one vdd $latch_b $one]
    if {$zero_fingers == 2} { lappend output $latch_b vdd }
    set half [list {ntap 0 {vdd}} [list p 2.0 $output] [list p [expr {0.5 * $scale}] [list ${p}_mid $clock vdd]] \
        [list p [expr {0.8 * $scale}] [list vdd $clock $latch]]]
    if {$keep > 0} { lappend half [list p $keep [list vdd ${p}_zero $latch]] }
    set centre [list [list p $cross [list $latch $latch_b vdd $latch $latch_b]]]
    return [symmetric $axis $half $centre [complement_of $p $port $port_b]]
}

proc sampler_nmos {p port port_b cross_fingers axis} {
    set latch ${p}_latch; set latch_b ${p}_latch_b; set one ${p}_one
    set cross [list ${p}_mid $latch_b $latch]
    if {$cross_fingers == 2} { lappend cross $latch_b ${p}_mid }
    set half [list {ptap 0 {vss}} [list n 2.0 [list $port_b $one vss $one $port_b]] [list n 1.0 [list vss $latch_b $one]] \
        [list n 3.0 $cross 0.25]]
    return [symmetric $axis $half {} [complement_of $p $port $port_b]]
}

# Offset trim units: one island a bit on each pair drain, the gates on mid (left) or mid_b (right) and both
# ends on the bit's line. Bits 5 to 3 take one row and bits 2 to 0 the next, so that each sampler's units fit
# within its own width, mirrored about its axis with a tie between the halves.
proc trim_row {p port port_b bits axis} {
    set half {}
    foreach bit $bits {
        set w [expr {0.15 * (1 << $bit)}]
        set fingers 1
        if {$w > 2.4} { set fingers [expr {int($w / 2.4)}]; set w 2.4 }
        set sequence [list ${p}_cap$bit]
        for {set k 0} {$k < $fingers} {incr k} { lappend sequence ${p}_mid ${p}_cap$bit }
        lappend half [list n $w $sequence 0.40]
    }
    return [symmetric $axis $half [list {ptap 0 {vss}}] [complement_of $p $port $port_b]]
}

# The pair runs AA BB BB AA BB AA AA BB between tails, so it keeps its centroid and maps onto itself with inp
# and inn swapped. The tail device is split to both ends, so its gates flank the pair. The strip has no dummy
# transistors: the extraction gives a dummy with every terminal on vss the whole vss diffusion as its source,
# and floating dummy poly leaves a node with only capacitors on it; either stops the lane's operating point.
# Each end holds half of the tail's fingers, counted outward from the pair's outer tail node.
proc sampler_pair {p clock tail_fingers} {
    set tail ${p}_tail
    set a [list inp/0.15 ${p}_mid_b inp/0.15 $tail]
    set b [list inn/0.15 ${p}_mid inn/0.15 $tail]
    set end {}
    for {set k 0} {$k < $tail_fingers / 2} {incr k} { lappend end $clock [expr {$k % 2 ? $tail : "vss"}] }
    set pair [concat [lreverse $end] [list $tail]]
    foreach side {a b b a b a a b} { lappend pair {*}[set $side] }
    return [list n 2.0 [concat $pair $end]]
}

set pair_row [list {ptap 0 {vss}} [sampler_pair data clk_d 6] {ptap 0 {vss}} [sampler_pair edge clk_e 8] {ptap 0 {vss}}]
set data_width [island_width [sampler_pair data clk_d 6]]
set edge_width [island_width [sampler_pair edge clk_e 8]]
set data_axis [expr {$side_margin + $tap_length + $island_gap + $data_width / 2.0}]
set edge_axis [expr {$data_axis + ($data_width + $edge_width) / 2.0 + 2 * $island_gap + $tap_length}]

set rows [list \
    [concat [trim_row data d db {5 4 3} $data_axis] [trim_row edge e eb {5 4 3} $edge_axis]] \
    [concat [trim_row data d db {2 1 0} $data_axis] [trim_row edge e eb {2 1 0} $edge_axis]] \
    $pair_row \
    [concat [sampler_nmos data d db 2 $data_axis] [sampler_nmos edge e eb 2 $edge_axis]] \
    [concat [sampler_pmos data clk_d d db 2 2 2.0 0 $data_axis] [sampler_pmos edge clk_e e eb 1 2 1.5 0.5 $edge_axis]] \
    [list \
        {ntap 0 {vdd}} \
        {p 1.0 {data_valid_upper data_zero vdd data_one data_valid_upper}} \
        {p 2.0 {data_valid d data_valid_upper db data_valid}} \
        {ptap 0 {vss}} \
        {n 1.0 {data_valid d data_valid_port_stack db vss data_one data_valid_side_stack data_zero data_valid}} \
        {n 0.3 {next_low dnx vss dbx next_low_b}} \
        {n 1.0 {next_zero dnx vss dbx next_one}} \
        {n 2.0 {next_valid dnx next_valid_port_stack dbx vss next_low_b next_valid_side_stack next_low next_valid}} \
        {ptap 0 {vss}} \
        {n 1.0 {edge_valid e edge_valid_port_stack eb vss edge_one edge_valid_side_stack edge_zero edge_valid}} \
        {ntap 0 {vdd}} \
        {p 3.0 {edge_valid e edge_valid_upper e edge_valid e edge_valid_upper eb edge_valid eb edge_valid_upper eb edge_valid}} \
        {p 2.5 {edge_valid_upper edge_zero vdd edge_zero edge_valid_upper edge_zero vdd edge_one edge_valid_upper edge_one vdd edge_one edge_valid_upper}} \
        {p 3.0 {next_valid dnx next_valid_upper dnx next_valid dbx next_valid_upper dbx next_valid}} \
        {p 2.5 {next_valid_upper next_low vdd next_low next_valid_upper next_low_b vdd next_low_b next_valid_upper}} \
        {p 3.0 {next_low dnx vdd dbx next_low_b}} \
        {p 2.0 {next_zero dnx vdd dnx next_zero}} \
        {p 2.0 {next_one dbx vdd dbx next_one}}] \
    [list \
        {ntap 0 {vdd}} \
        {p 2.0 {data_zero_valid data_zero_valid_n vdd}} \
        {p 1.0 {vdd data_zero data_zero_valid_n data_valid vdd data_valid data_one_valid_n data_one vdd}} \
        {p 2.0 {vdd data_one_valid_n data_one_valid}} \
        {ptap 0 {vss}} \
        {n 1.0 {data_zero_valid data_zero_valid_n vss data_valid data_zero_valid_stack data_zero data_zero_valid_n}} \
        {n 1.0 {data_one_valid_n data_one data_one_valid_stack data_valid vss data_one_valid_n data_one_valid}} \
        {n 1.0 {window_n clk_d clock_stack clk_e vss}} \
        {ntap 0 {vdd}} \
        {p 1.0 {window_n clk_d vdd clk_e window_n}} \
        {p 1.0 {vdd data_one_valid up_reset_stack data_zero_valid up_hold}} \
        {p 0.5 {vdd edge_valid up_hold next_valid vdd}} \
        {p 0.15 {vdd up up_hold}} \
        {n 4.0 {up_hold next_valid up_top edge_valid up_branch}} \
        {n 4.0 {vss data_zero_valid up_rise_b edge_one up_rise_a next_one up_branch next_zero up_fall_a edge_zero up_fall_b data_one_valid vss}} \
        {n 4.0 {vss data_zero_valid dn_rise_b edge_zero dn_rise_a next_one dn_branch next_zero dn_fall_a edge_one dn_fall_b data_one_valid vss}} \
        {n 4.0 {dn_branch edge_valid dn_top next_valid dn_hold}} \
        {p 0.15 {dn_hold dn vdd}} \
        {p 0.5 {vdd next_valid dn_hold edge_valid vdd}} \
        {p 1.0 {dn_hold data_zero_valid dn_reset_stack data_one_valid vdd}} \
        {ntap 0 {vdd}}] \
    [list \
        {at 12.0} \
        {ntap 0 {vdd}} \
        {p 3.0 {up up_hold up_nor_stack window_n vdd window_n up_nor_stack up_hold up}} \
        {ptap 0 {vss}} \
        {n 1.0 {vss up_hold up window_n vss window_n dn dn_hold vss}} \
        {ntap 0 {vdd}} \
        {p 3.0 {dn dn_hold dn_nor_stack window_n vdd window_n dn_nor_stack dn_hold dn}}]]

set ports {inp inn clk_d clk_e dnx dbx d db e eb up dn}
foreach p {data edge} {
    foreach suffix {"" _b} { for {set bit 0} {$bit < 6} {incr bit} { lappend ports ${p}_cap$bit$suffix } }
}
lappend ports vdd vss
# Full-width tracks: the supplies and inputs for abutment, and vdd once more in the pair's drain channel, where
# it shields the far side of mid_b as vss shields mid.
set rails {vdd {0 lower} vdd {3 upper} vss {last upper} inp {2 lower} inn {2 lower}}
set supply_trunks 3

# Sampler nets take trunks mirrored about each axis and slots that pair each net with its complement. The latch
# nodes cross the axis in the two source-drain channels, in opposite order.
set trunk_at [dict create]
set slot_order [dict create]
foreach {p axis port port_b} [list data $data_axis d db edge $edge_axis e eb] {
    foreach {net net_b offset} [list ${p}_latch ${p}_latch_b 0.5 ${p}_mid_b ${p}_mid 1.5 ${p}_zero ${p}_one 2.5 \
            $port $port_b 3.5] {
        dict set trunk_at $net [expr {$axis + $offset}]
        dict set trunk_at $net_b [expr {$axis - $offset}]
    }
}
foreach {key groups} {
    "0 lower" {{vdd} {data_mid data_mid_b edge_mid edge_mid_b}}
    "1 lower" {{data_mid data_mid_b edge_mid edge_mid_b}}
    "2 lower" {{inp} {clk_d clk_e} {inn}}
    "3 upper" {{vss} {data_mid edge_mid} {data_tail edge_tail} {data_mid_b edge_mid_b} {vdd}}
    "3 lower" {{data_latch data_latch_b edge_latch edge_latch_b} {data_zero data_one edge_zero edge_one}}
    "4 upper" {{data_latch edge_latch} {data_latch_b edge_latch_b} {data_mid data_mid_b edge_mid edge_mid_b}
               {data_zero data_one edge_zero edge_one} {d db e eb}}
    "4 lower" {{data_latch data_latch_b edge_latch edge_latch_b} {data_zero data_one} {edge_zero} {edge_one}}
    "5 upper" {{data_latch_b edge_latch_b} {data_latch edge_latch} {data_mid data_mid_b edge_mid edge_mid_b}
               {data_zero data_one edge_zero edge_one} {d db e eb}}
} { dict set slot_order $key $groups }

# The pair's drains reach their tracks on different slots, so the nearer stubs run on as far as the farther
# ones and both see the same length of tail beside them.
set stub_reach [dict create "3 upper" {data_mid data_mid_b edge_mid edge_mid_b}]

# PLACEMENT
# Every gate is contacted above its row and every source or drain below it. Channel r, above row r, holds Metal3
# tracks in two parts: the upper part for the sources and drains of row r-1, the lower part for the gates of
# row r. A terminal reaches its net's track by a vertical stub, Metal1 from a source or drain and Metal2 from a
# gate, and a net with tracks in more than one part is joined by a vertical Metal4 trunk. Stubs of the two parts
# never overlap in height, so stubs of different nets never come closer than one gate pitch.
set pins [dict create]
set placed {}
set width 0
set row_index 0
foreach row $rows {
    set cursor $side_margin
    set previous ""
    foreach item $row {
        if {[lindex $item 0] eq "at"} { set cursor [lindex $item 1]; set previous ""; continue }
        set well [expr {[lindex $item 0] in {p ntap}}]
        if {$previous ne ""} { set cursor [expr {$cursor + ($well == $previous ? $island_gap : $group_gap)}] }
        set previous $well
        lappend placed [list $row_index $item $cursor]
        foreach terminal [island_terminals $item $cursor] {
            lassign $terminal kind net xc
            set key [expr {$kind eq "gate" ? "$row_index lower" : "[expr {$row_index + 1}] upper"}]
            dict lappend pins $key [list $net $xc $kind $row_index $item]
        }
        set cursor [expr {$cursor + [island_width $item]}]
    }
    set width [expr {max($width, $cursor + $side_margin)}]
    incr row_index
}
set width [grid $width]
set channels [expr {[llength $rows] + 1}]
set rails [string map [list last [expr {$channels - 1}]] $rails]
set rails_at {}
foreach {net key} $rails { lappend rails_at [list $net $key] }

# Pins that meet no other terminal (a diffusion node between two series gates) get no stub.
set count [dict create]
dict for {key list} $pins { foreach pin $list { dict incr count [lindex $pin 0] } }
set wired [dict create]
dict for {key list} $pins {
    foreach pin $list {
        set net [lindex $pin 0]
        if {[dict get $count $net] > 1 || $net in $ports} { dict lappend wired $key $pin }
    }
}
set parts [dict create]
dict for {key list} $wired { foreach pin $list { dict set parts [lindex $pin 0] $key 1 } }
foreach {net key} $rails { dict set parts $net $key 1 }

# TRUNKS
# Metal4 columns at least a pitch apart where their channels overlap. The sampler nets take the columns given
# in trunk_at, mirrored about each sampler's axis; the others take the free column nearest their pins.
proc channel_span {keys} {
    set indices {}
    foreach key $keys { lappend indices [lindex $key 0] }
    return [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
}

set occupied {}
proc column_free {x low high} {
    global occupied trunk_pitch
    foreach used $occupied {
        lassign $used xo a b
        if {!($high < $a || $low > $b) && abs($x - $xo) < $trunk_pitch - 1e-6} { return 0 }
    }
    return 1
}

set trunks [dict create]
set multi {}
foreach net [lsort [dict keys $parts]] {
    if {[llength [dict keys [dict get $parts $net]]] > 1} { lappend multi $net }
}
foreach net $multi {
    if {![dict exists $trunk_at $net]} continue
    lassign [channel_span [dict keys [dict get $parts $net]]] low high
    set x [grid [dict get $trunk_at $net]]
    if {![column_free $x $low $high]} { error "trunk of $net at $x meets another" }
    lappend occupied [list $x $low $high]
    dict lappend trunks $net $x
}
foreach net $multi {
    if {[dict exists $trunk_at $net]} continue
    lassign [channel_span [dict keys [dict get $parts $net]]] low high
    set xs {}
    dict for {key list} $wired { foreach pin $list { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } } }
    if {$net in {vdd vss}} {
        set wanted {}
        for {set k 0} {$k < $supply_trunks} {incr k} { lappend wanted [expr {$width * (2 * $k + 1) / (2.0 * $supply_trunks)}] }
    } else {
        set wanted [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    }
    foreach x $wanted {
        set best ""
        set last [expr {int(($width - 2 * $side_margin) / $trunk_pitch)}]
        for {set k 0} {$k <= $last} {incr k} {
            set column [expr {$side_margin + $k * $trunk_pitch}]
            if {[column_free $column $low $high] && ($best eq "" || abs($column - $x) < abs($best - $x))} { set best $column }
        }
        if {$best eq ""} { error "no free trunk column for $net" }
        lappend occupied [list $best $low $high]
        dict lappend trunks $net $best
    }
}

# TRACKS
# Each net takes one Metal3 track per channel part, spanning its pins and trunks. The slots given in
# slot_order come first, nets in one group sharing a slot; the rest go into the first slot they fit.
set spans [dict create]
proc widen {key net x} {
    global spans
    if {[dict exists $spans $key $net]} {
        lassign [dict get $spans $key $net] a b
        dict set spans $key $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key $net [list $x $x]
    }
}
dict for {key list} $wired { foreach pin $list { widen $key [lindex $pin 0] [lindex $pin 1] } }
dict for {net xs} $trunks {
    foreach key [dict keys [dict get $parts $net]] { foreach x $xs { widen $key $net $x } }
}
foreach {net key} $rails { dict set spans $key $net [list 0 $width] }

proc fits {intervals a b} {
    foreach interval $intervals {
        lassign $interval net c d
        if {!($b + 0.215 <= $c || $a >= $d + 0.215)} { return 0 }
    }
    return 1
}

set track_of [dict create]
set track_count [dict create]
dict for {key nets} $spans {
    set intervals [dict create]
    dict for {net span} $nets {
        lassign $span a b
        if {[lsearch -exact $rails_at [list $net $key]] >= 0} {
            set a 0; set b $width
        } else {
            set a [expr {$a - $via_end}]; set b [expr {$b + $via_end}]
            if {$b - $a < $pad_length} {
                set centre [expr {($a + $b) / 2.0}]
                set a [expr {$centre - $pad_length / 2}]; set b [expr {$centre + $pad_length / 2}]
            }
        }
        dict set intervals $net [list $a $b]
    }
    set slots {}
    set placed_nets {}
    if {[dict exists $slot_order $key]} {
        foreach group [dict get $slot_order $key] {
            set slot {}
            foreach net $group {
                if {![dict exists $intervals $net]} continue
                lassign [dict get $intervals $net] a b
                if {![fits $slot $a $b]} { error "slot group $group in $key overlaps at $net" }
                lappend slot [list $net $a $b]
                lappend placed_nets $net
            }
            lappend slots $slot
        }
    }
    set rest {}
    dict for {net interval} $intervals {
        if {$net ni $placed_nets} { lappend rest [concat [list $net] $interval] }
    }
    foreach interval [lsort -real -index 1 $rest] {
        lassign $interval net a b
        set index -1
        for {set k 0} {$k < [llength $slots]} {incr k} {
            if {[fits [lindex $slots $k] $a $b]} { set index $k; break }
        }
        if {$index < 0} { lappend slots {}; set index [expr {[llength $slots] - 1}] }
        lset slots $index [concat [lindex $slots $index] [list $interval]]
    }
    for {set k 0} {$k < [llength $slots]} {incr k} {
        foreach interval [lindex $slots $k] {
            lassign $interval net a b
            dict set track_of $key $net [list $k $a $b]
        }
    }
    dict set track_count $key [llength $slots]
}

# HEIGHTS
set pad_extent [expr {$pad_offset + $via_offset + $via_end}]
proc sd_extent {row} {
    global tap_height endcap
    set extent 0
    foreach item $row {
        if {[lindex $item 0] eq "at"} continue
        lassign $item type w
        set h [expr {$type in {ptap ntap} ? $tap_height : max($w, 0.3) + $endcap}]
        set extent [expr {max($extent, $h)}]
    }
    return $extent
}

set track_y [dict create]
set row_y {}
set y 0
for {set k 0} {$k < $channels} {incr k} {
    set y [expr {$y - ($k == 0 ? 0.3 : $channel_margin)}]
    set upper [expr {[dict exists $track_count "$k upper"] ? [dict get $track_count "$k upper"] : 0}]
    set lower [expr {[dict exists $track_count "$k lower"] ? [dict get $track_count "$k lower"] : 0}]
    for {set s 0} {$s < $upper} {incr s} { dict set track_y "$k upper" $s [grid [expr {$y - $s * $track_pitch}]] }
    if {$upper > 0} { set y [expr {$y - ($upper - 1) * $track_pitch - ($lower > 0 ? $part_gap : 0)}] }
    for {set s 0} {$s < $lower} {incr s} { dict set track_y "$k lower" $s [grid [expr {$y - $s * $track_pitch}]] }
    if {$lower > 0} { set y [expr {$y - ($lower - 1) * $track_pitch}] }
    if {$k == $channels - 1} { set bottom [expr {$y - 0.3}]; break }
    set row [lindex $rows $k]
    set y0 [grid [expr {$y - $channel_margin - $pad_extent}]]
    lappend row_y $y0
    set y [expr {$y0 - [sd_extent $row]}]
}
set height [grid [expr {-$bottom}]]

# DRAWING
proc track_at {key net} {
    global track_of track_y
    return [dict get $track_y $key [lindex [dict get $track_of $key $net] 0]]
}

cellname rename (UNNAMED) tatrec_slice
snap internal

foreach entry $placed {
    lassign $entry index island x
    paint_island $island $x [lindex $row_y $index]
}

# N-well under each run of P islands, which must hold its own tie
set runs {}
set run {}
set last_row -1
foreach entry $placed {
    lassign $entry index island x
    set well [expr {[lindex $island 0] in {p ntap}}]
    if {$index != $last_row || !$well} {
        if {[llength $run]} { lappend runs $run }
        set run {}
    }
    if {$well} { lappend run $entry }
    set last_row $index
}
if {[llength $run]} { lappend runs $run }
foreach run $runs {
    set index [lindex $run 0 0]
    set y0 [lindex $row_y $index]
    set left [lindex $run 0 2]
    set right 0; set depth 0; set tied 0
    foreach entry $run {
        lassign $entry k island x
        set right [expr {$x + [island_width $island]}]
        if {[lindex $island 0] eq "ntap"} { set tied 1; set h $tap_height } else { set h [expr {max([lindex $island 1], 0.3)}] }
        set depth [expr {max($depth, $h)}]
    }
    if {!$tied} { error "an N-well in row $index at x $left has no tie" }
    rect nwell [expr {$left - $well_over_diff}] [expr {$y0 + $well_over_diff}] \
        [expr {$right + $well_over_diff}] [expr {$y0 - $depth - $well_over_diff}]
}

# Stubs: Metal1 from a source or drain, Metal2 from a gate
dict for {key list} $wired {
    foreach pin $list {
        lassign $pin net x kind index island
        set y0 [lindex $row_y $index]
        set yt [track_at $key $net]
        set toward [expr {$yt > $y0 ? 1 : -1}]
        rect via2 [expr {$x - $half_via}] [expr {$yt - $half_via}] [expr {$x + $half_via}] [expr {$yt + $half_via}]
        if {$kind eq "gate"} {
            set via [expr {$y0 + $pad_offset + $via_offset}]
            rect metal2 [expr {$x - $half_wire}] [expr {$via - $toward * $via_end}] [expr {$x + $half_wire}] [expr {$yt + $toward * $via_end}]
        } else {
            set reach $yt
            if {[dict exists $stub_reach $key] && $net in [dict get $stub_reach $key]} {
                foreach other [dict get $stub_reach $key] {
                    set yo [track_at $key $other]
                    if {($yo - $reach) * $toward > 0} { set reach $yo }
                }
            }
            rect metal1 [expr {$x - $half_wire}] [expr {$y0 + $toward * 0.02}] [expr {$x + $half_wire}] [expr {$reach + $toward * $via_end}]
            rect via1 [expr {$x - $half_via}] [expr {$yt - $half_via}] [expr {$x + $half_via}] [expr {$yt + $half_via}]
            rect metal2 [expr {$x - $half_wire}] [expr {$yt + $toward * $via_end}] [expr {$x + $half_wire}] [expr {$yt - $toward * ($pad_length - $via_end)}]
        }
    }
}

# Metal1 over every source, drain and tie contact
foreach entry $placed {
    lassign $entry index island x
    set y0 [lindex $row_y $index]
    lassign $island type w
    set h [expr {$type in {ptap ntap} ? $tap_height : max($w, 0.3)}]
    foreach terminal [island_terminals $island $x] {
        lassign $terminal kind net xc
        if {$kind ne "sd"} continue
        rect metal1 [expr {$xc - $half_wire}] [expr {$y0 - 0.02}] [expr {$xc + $half_wire}] [expr {$y0 - $h + 0.02}]
    }
}

# Tracks
dict for {key nets} $track_of {
    dict for {net slot} $nets {
        lassign $slot s a b
        set yt [dict get $track_y $key $s]
        rect metal3 $a [expr {$yt - $half_wire}] $b [expr {$yt + $half_wire}]
    }
}

# Trunks
dict for {net xs} $trunks {
    set ys {}
    foreach key [dict keys [dict get $parts $net]] { lappend ys [track_at $key $net] }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach x $xs {
        rect metal4 [expr {$x - $half_wire}] [expr {$low - $via_end}] [expr {$x + $half_wire}] [expr {$high + $via_end}]
        foreach yt $ys { rect via3 [expr {$x - $half_via}] [expr {$yt - $half_via}] [expr {$x + $half_via}] [expr {$yt + $half_via}] }
    }
}

# LABELS
# Every net is named on its first track, ports in the schematic's order.
set named {}
dict for {key nets} $track_of {
    dict for {net slot} $nets {
        if {$net in $named} continue
        lappend named $net
        lassign $slot s a b
        set yt [dict get $track_y $key $s]
        set xl [expr {$a + 0.02}]
        box [format %.3fum [grid $xl]] [format %.3fum [grid $yt]] [format %.3fum [grid $xl]] [format %.3fum [grid $yt]]
        label $net c metal3
        set position [lsearch $ports $net]
        if {$position >= 0} { port make [expr {$position + 1}] }
    }
}

puts "slice: rows at $row_y"
puts "slice: [format %.2f $width] um wide, [format %.2f $height] um tall, [llength $placed] islands"

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "slice: Magic DRC errors $errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lrange $boxes 0 2]" }
}
file mkdir build/layout
gds write build/layout/tatrec_slice.gds
quit -noprompt
